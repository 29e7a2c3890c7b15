# Adder synthesis and timing tests

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]
source [agtest::path block acc8 run.tcl]

proc case {name} { agtest::path tests cases block $name }
set ss_lib [agtest::path lib ag_ss_025C_0v50.lib]
set tt_lib [agtest::path lib ag_tt_025C_0v50.lib]
set limits [agtest::path signoff ag.limits.toml]

proc read_text {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

proc write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# The netlist, mapped once into a folder of this file's
set mapped ""
proc mapped {} {
    global mapped ss_lib
    if {$mapped ne ""} { return $mapped }
    set dir [agtest::tmpdir synth]
    puts "block: mapping the adder into $dir"
    acc8::synthesise $ss_lib [file join $dir acc8_adder.v]
    set mapped [file join $dir acc8_adder.v]
    return $mapped
}

# The ss timing of the mapped netlist, once
set timed ""
proc timed {} {
    global timed ss_lib limits
    if {$timed ne ""} { return $timed }
    puts "block: timing the adder at ss"
    set timed [acc8::time_corner ss_025C_0v50 $ss_lib [mapped] [agtest::tmpdir sta] $limits]
    return $timed
}

# The ss report as OpenSTA printed it
proc report {} { read_text [dict get [timed] log] }

# Replace the first match of EXP in TEXT, which must match
proc edit {text exp replacement} {
    if {![regsub -line $exp $text $replacement out]} { error "edit: no match for $exp" }
    return $out
}

# "fails: MESSAGE" when SCRIPT errors, else "passes"
proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} { return "fails: $message" }
    return passes
}

# The hand check of an edited ss report: passes, or fails and why
proc check_report {text} {
    global ss_lib
    set path [acc8::parse_path $text]
    set n [acc8::read_netlist [mapped]]
    set load [dict get [dict get [timed] conditions] load]
    if {[catch {acc8::hand_check $ss_lib $path $n $load} r]} { return "fails: $r" }
    if {[llength [dict get $r problems]]} { return "fails: [join [dict get $r problems] {; }]" }
    return passes
}

# ---- Synthesis and the RTL ----

test block-1.1 {synthesis maps the adder to ag_inv_1, ag_nand2_1 and ag_xor2_1 alone} -body {
    set n [acc8::read_netlist [mapped]]
    set types [dict keys [acc8::census $n]]
    list [dict get $n module] [expr {[llength $types] > 0}] \
        [lmap t $types { expr {$t in {ag_inv_1 ag_nand2_1 ag_xor2_1}} }] \
        [llength [dict get $n outputs]]
} -match glob -result {acc8_adder 1 {1*} 8}

test block-1.2 {the mapped netlist matches the RTL on 1024 random vectors and the corners} -body {
    acc8::simulate [mapped] [agtest::tmpdir sim] 1024
} -result 1036

# Delete the first ag_inv_1 and join its output net to its input
test block-1.3 {a netlist with an inverter removed differs from the RTL} -body {
    set text [read_text [mapped]]
    if {![regexp {\n  ag_inv_1 (\S+) \(\n    \.A\(([^)]+)\),\n    \.Y\(([^)]+)\)\n  \);} $text whole inst a y]} {
        error "no ag_inv_1 in the form expected"
    }
    set text [string map [list $whole ""] $text]
    set text [string map [list "($y)" "($a)"] $text]
    set broken [write_text [file join [agtest::tmpdir removed] acc8_adder.v] $text]
    outcome { acc8::simulate $broken [agtest::tmpdir sim] 256 }
} -match glob -result {fails: acc8: the netlist differs from the RTL on *}

# Give the first ag_xor2_1's A the net on the first ag_nand2_1's A
test block-1.4 {a netlist with an xor2 input on the wrong net differs from the RTL} -body {
    set text [read_text [mapped]]
    regexp {\n  ag_xor2_1 \S+ \(\n    \.A\(([^)]+)\)} $text -> xa
    regexp {\n  ag_nand2_1 \S+ \(\n    \.A\(([^)]+)\)} $text -> na
    if {$xa eq $na} { error "the two nets are one: $xa" }
    set text [edit $text "^(  ag_xor2_1 \\S+ \\(\\n    \\.A\\()[string map {[ \\[ ] \\]} $xa]\\)" "\\1$na)"]
    set broken [write_text [file join [agtest::tmpdir swapped] acc8_adder.v] $text]
    outcome { acc8::simulate $broken [agtest::tmpdir sim] 256 }
} -match glob -result {fails: acc8: the netlist differs from the RTL on *}

test block-1.5 {a cell outside the three fails the cell check} -body {
    set text [edit [read_text [mapped]] {^  ag_nand2_1 } {  ag_nor2_1 }]
    set n [acc8::read_netlist [write_text [file join [agtest::tmpdir nor] acc8_adder.v] $text]]
    outcome { acc8::only_cells $n {ag_inv_1 ag_nand2_1 ag_xor2_1} }
} -match glob -result {fails: acc8: cells outside ag_inv_1, ag_nand2_1, ag_xor2_1: * (ag_nor2_1)}

# Drop the abc line from a copy of synth.tcl: Yosys's generic gates stay
test block-1.6 {synth.tcl stops when the mapping leaves a cell that is not an ag_ cell} -body {
    set text [read_text [agtest::path block acc8 synth.tcl]]
    set text [edit $text {^yosys abc -D .*\n.*-script.*$} {}]
    set dir [agtest::tmpdir nomap]
    set script [write_text [file join $dir synth.tcl] $text]
    lassign [acc8::run [list ACC8_LIBERTY $ss_lib ACC8_RTL [agtest::path block acc8 acc8.v] \
        ACC8_NETLIST [file join $dir acc8_adder.v]] yosys -q -c $script] code out
    list [expr {$code != 0}] [regexp {Assertion failed: selection is not empty} $out] \
        [file exists [file join $dir acc8_adder.v]]
} -result {1 1 0}

test block-1.7 {the netlist reader refuses a constant and a garbled connection} -body {
    list [outcome { acc8::read_netlist [case netlist_constant.v] }] \
        [outcome { acc8::read_netlist [case netlist_garbled.v] }]
} -match glob -result {{fails: *assign of a constant*} {fails: *connection '.B(b' is not .PIN(NET)}}

test block-1.8 {the reader joins a net to its assigned output and lists the pins it drives} -body {
    global ss_lib
    set n [acc8::read_netlist [case netlist_small.v]]
    lassign [acc8::loads $n [libread::read $ss_lib]] parents pins
    list [dict get $n outputs] [acc8::root $parents y\[0\]] [acc8::root $parents _0_] \
        [dict get $pins [acc8::root $parents _0_]]
} -result {{{y[0]} {y[1]}} _0_ _0_ {{_2_ ag_inv_1 A}}}

# Add a copy of ag_inv_1 with a tenth of its area, which ABC would take
test block-1.9 {synthesis keeps off a cell of the Liberty outside the three} -body {
    global ss_lib
    set text [read_text $ss_lib]
    set from [string first {  cell ("ag_inv_1") } $text]
    set to [string first {  cell ("ag_nand2_1") } $text]
    set copy [string map {{cell ("ag_inv_1")} {cell ("ag_inv_0")} {area : 7.5072;} {area : 0.75;}} \
        [string range $text $from [expr {$to - 1}]]]
    set text "[string range $text 0 [expr {$from - 1}]]$copy[string range $text $from end]"
    set lib [write_text [file join [agtest::tmpdir extra] ag_ss_025C_0v50.lib] $text]
    set census [acc8::synthesise $lib [file join [agtest::tmpdir extra] acc8_adder.v]]
    list [regexp {cell \("ag_inv_0"\)} $text] [dict keys $census]
} -result {1 {ag_inv_1 ag_nand2_1 ag_xor2_1}}

# ---- Missing and garbled inputs ----

test block-2.1 {synthesis with a missing Liberty fails} -body {
    outcome { acc8::synthesise [file join [agtest::tmpdir nolib] none.lib] [file join [agtest::tmpdir out] acc8_adder.v] }
} -match glob -result {fails: acc8: no Liberty *none.lib}

test block-2.2 {synth.tcl alone with a missing Liberty fails in Yosys} -body {
    set dir [agtest::tmpdir nolib]
    lassign [acc8::run [list ACC8_LIBERTY [file join $dir none.lib] ACC8_RTL [agtest::path block acc8 acc8.v] \
        ACC8_NETLIST [file join $dir acc8_adder.v]] yosys -q -c [agtest::path block acc8 synth.tcl]] code out
    list [expr {$code != 0}] [regexp {no file .*none.lib} $out]
} -result {1 1}

test block-2.3 {make's run with a missing tt Liberty stops with exit 1 before it maps} -body {
    set dir [agtest::tmpdir run]
    lassign [agtest::run [info nameofexecutable] [agtest::path block acc8 run.tcl] -build $dir \
        -lib-tt [file join $dir none.lib]] code out
    list $code [regexp {acc8: FAILED: acc8: no file .*none.lib \(-lib-tt\)} $out] [file exists [file join $dir acc8_adder.v]]
} -result {1 1 0}

test block-2.6 {synthesis with a Liberty that lacks one of the three fails} -body {
    global ss_lib
    set text [string map {{cell ("ag_xor2_1")} {cell ("ag_xor2_2")}} [read_text $ss_lib]]
    set lib [write_text [file join [agtest::tmpdir noxor] ag_ss_025C_0v50.lib] $text]
    outcome { acc8::synthesise $lib [file join [agtest::tmpdir noxor] acc8_adder.v] }
} -match glob -result {fails: acc8: yosys failed (exit 1)*has no cell ag_xor2_1*}

# Garble a number in ag_inv_1's first table: the Liberty reader refuses it
test block-2.4 {timing with a garbled Liberty fails} -body {
    global ss_lib limits
    set text [edit [read_text $ss_lib] {"57\.5261, } {"57.5x61, }]
    set lib [write_text [file join [agtest::tmpdir garbled] ag_ss_025C_0v50.lib] $text]
    outcome { acc8::time_corner ss_025C_0v50 $lib [mapped] [agtest::tmpdir sta] $limits }
} -match glob -result {fails: *57.5x61*}

test block-2.5 {the period is the corner's period_ns; a missing or repeated corner fails} -body {
    global limits
    list [acc8::period $limits ss_025C_0v50] [acc8::period [case limits_1500.toml] ss_025C_0v50] \
        [acc8::period [case limits_1500.toml] tt_025C_0v50] \
        [outcome { acc8::period [case limits_no_period.toml] ss_025C_0v50 }] \
        [outcome { acc8::period [case limits_twice.toml] ss_025C_0v50 }] \
        [outcome { acc8::period $limits ff_025C_0v50 }] \
        [outcome { acc8::period [case none.toml] ss_025C_0v50 }]
} -match glob -result {2000.0 1500.0 2000.0 {fails: *no period_ns*} {fails: *2 corners named ss_025C_0v50*} {fails: *0 corners named ff_025C_0v50*} {fails: *no limits file*}}

# ---- OpenSTA's report ----

test block-3.1 {the ss report parses: a path from an input to an output whose stages sum to the arrival} -body {
    set p [acc8::parse_path [report]]
    set sum [dict get $p launch]
    foreach s [acc8::stages $p] { set sum [expr {$sum + [dict get $s delay]}] }
    list [regexp {^(acc|in|clr)} [dict get $p startpoint]] [regexp {^acc_next\[[0-7]\]$} [dict get $p endpoint]] \
        [expr {abs($sum - [dict get $p arrival]) < 1.0}] [dict get $p launch] [dict get $p capture]
} -result {1 1 1 413.1 405.7}

# Turn a delay's second digit into the letter O, which a scan for a
# number alone would read as the first digit
test block-3.2 {a garbled number in the path fails the reader} -body {
    set text [edit [report] {^(\s+[0-9.]+\s+[0-9.]+\s+)([0-9])[0-9]([0-9.]*\s+[0-9.]+ [v^] _)} {\1\2O\3}]
    outcome { acc8::parse_path $text }
} -match glob -result {fails: acc8: delay in * is not a number: *O*}

test block-3.3 {a garbled point in the path fails the reader} -body {
    set text [edit [report] {^(.* _[0-9]+_/[AB]) \((ag_[a-z0-9_]+)\)$} {\1 \2}]
    outcome { acc8::parse_path $text }
} -match glob -result {fails: acc8: a point this reader does not know: *}

test block-3.4 {a report with a section missing fails the reader} -body {
    set r [report]
    list [outcome { acc8::parse_path [edit $r {^\s+\S+\s+data arrival time$} {}] }] \
        [outcome { acc8::parse_path [edit $r {^\s+Cap\s+Slew.*$} {}] }] \
        [outcome { acc8::parse_path [edit $r {^.*slack \((MET|VIOLATED)\)$} {}] }] \
        [outcome { acc8::parse_path [edit $r {^.*output external delay$} {}] }] \
        [outcome { acc8::parse_path "No paths found." }] \
        [outcome { acc8::parse_path "" }]
} -match glob -result {{fails: *} {fails: *no Cap Slew Delay Time header} {fails: *no slack line} {fails: *no output external delay} {fails: acc8: OpenSTA found no path} {fails: *no Startpoint line}}

test block-3.5 {the worst arrivals parse; a garbled, repeated or missing section fails} -body {
    set r [report]
    list [llength [acc8::parse_arrivals $r]] \
        [outcome { acc8::parse_arrivals [edit $r {^(arrival \S+) [0-9]} {\1 x}] }] \
        [outcome { acc8::parse_arrivals [edit $r {^arrival acc_next\[1\] } {arrival acc_next[0] }] }] \
        [outcome { acc8::parse_arrivals [edit $r {^end of worst arrivals$} {}] }] \
        [outcome { acc8::parse_arrivals "worst arrival per output\nend of worst arrivals" }]
} -match glob -result {8 {fails: *not a number*} {fails: *acc_next\[0\] twice*} {fails: *no worst arrival section} {fails: *section is empty}}

test block-3.6 {the worst pick takes the latest output in either order} -body {
    list [acc8::worst {{acc_next[1] 950.0 acc[0]} {acc_next[5] 1686.3 acc[1]} {acc_next[7] 1600.0 in[0]}}] \
        [acc8::worst {{acc_next[5] 1686.3 acc[1]} {acc_next[7] 1600.0 in[0]} {acc_next[1] 950.0 acc[0]}}] \
        [acc8::worst {{a 10.0 x} {b 10.1 y}}] [acc8::worst {{b 10.1 y} {a 10.0 x}}] \
        [outcome { acc8::worst {} }]
} -result {{acc_next[5] 1686.3 acc[1]} {acc_next[5] 1686.3 acc[1]} {b 10.1 y} {b 10.1 y} {fails: acc8: no arrivals to pick from}}

# ---- Hand check against the Liberty ----

test block-4.1 {the ss worst path holds to the Liberty tables stage by stage} -body {
    check_report [report]
} -result passes

# Double one cell's delay and its time column
test block-4.2 {a doubled stage delay fails the hand check} -body {
    set r [report]
    # Keep each column's width, its leading blanks included: the reader
    # takes OpenSTA's columns by their places
    regexp -line {^(\s+[0-9.]+\s+[0-9.]+)(\s+[0-9.]+)(\s+[0-9.]+)( [v^] _\S+/[XY] .*)$} $r line a dfield tfield rest
    set d [string trim $dfield]
    set t [string trim $tfield]
    set doubled [format %.1f [expr {2 * $d}]]
    set line2 "$a[format %[string length $dfield]s $doubled][format %[string length $tfield]s [format %.1f [expr {$t + $d}]]]$rest"
    check_report [string map [list $line $line2] $r]
} -match glob -result {fails: *delay * reported, * from cell_*}

# Turn the first output edge of a cell the other way; an inverter or a
# nand2 then has no arc for it, an xor2 the other arc
test block-4.3 {a swapped output edge fails the hand check} -body {
    set r [report]
    regexp -line {^(\s+[0-9.]+\s+[0-9.]+\s+[0-9.]+\s+[0-9.]+ )([v^])( _\S+/[XY] .*)$} $r line a e rest
    check_report [string map [list $line "$a[string map {v ^ ^ v} $e]$rest"] $r]
} -match glob -result {fails: *}

# Halve the first cell's load
test block-4.4 {a load the netlist does not give fails the hand check} -body {
    set r [report]
    regexp -line {^(\s*)([0-9.]+)(\s+[0-9.]+\s+[0-9.]+\s+[0-9.]+ [v^] _\S+/[XY] .*)$} $r line a c rest
    set c2 [format %[string length $c]s [format %.1f [expr {$c / 2.0}]]]
    check_report [string map [list $line "$a$c2$rest"] $r]
} -match glob -result {fails: *load * fF reported, * fF on its net*}

test block-4.5 {the interpolation returns the table at its points, between them and past the end} -body {
    global ss_lib
    set lib [libread::read $ss_lib]
    set t [acc8::arc $lib ag_inv_1 A Y rise fall]
    set table [dict get $t tables cell_rise]
    # Corners of one cell of the table, its middle, and a point past the last slew
    set v33 [acc8::lookup $lib $table 102.8 0.0124]
    set v34 [acc8::lookup $lib $table 102.8 0.0217]
    set mid [acc8::lookup $lib $table 102.8 [expr {(0.0124 + 0.0217) / 2}]]
    set past [acc8::lookup $lib $table 1798.5 0.0031]
    list [format %.3f $v33] [format %.3f $v34] [format %.3f $mid] [format %.3f $past]
} -result {187.378 253.356 220.367 610.459}

test block-4.6 {the input edge is ag_inv_1's at FO4 and the load four of its inputs} -body {
    global ss_lib tt_lib
    set ss [acc8::conditions $ss_lib]
    set tt [acc8::conditions $tt_lib]
    list [format %.3f [dict get $ss load]] [expr {abs([dict get $ss rise] - 125.483) < 0.5}] \
        [expr {abs([dict get $ss fall] - 61.099) < 0.5}] [dict get $ss slew_in] \
        [expr {[dict get $tt rise] < [dict get $ss rise]}]
} -result {10.674 1 1 102.8 1}

test block-4.7 {the worst path ends at the latest output, with the ledger's allowance at ss} -body {
    set t [timed]
    set end [dict get [dict get $t path] endpoint]
    list [regexp {^acc_next\[[0-7]\]$} $end] [expr {[lindex [dict get $t worst] 0] eq $end}] \
        [format %.1f [dict get $t launch]] [format %.1f [dict get $t capture]] [dict get $t period]
} -result {1 1 413.1 405.7 2000.0}

agtest::finish
