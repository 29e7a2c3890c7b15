# Verilog model tests

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]
source [agtest::path char libread.tcl]

# Write the models from the case libraries (tests/cases/char/specify_*.lib,
# written by specify_lib.tcl there) and read each specify entry back
# against its Liberty table at point (3, 3); then the reader and the writer
# on cases that must fail

proc case {name} { agtest::path tests cases char $name }

# Run char/verilog.tcl with ARGS into a new folder: {exitcode output folder}
proc write_models {lib args} {
    set tclsh [info nameofexecutable]
    set out [agtest::tmpdir models]
    puts "verilog: writing models from [file tail $lib] into $out"
    lassign [agtest::run $tclsh [agtest::path char verilog.tcl] -lib $lib $out {*}$args] code log
    return [list $code $log $out]
}

proc read_text {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# Specify entries of a model: a list of {CONDITION PIN ARROW OUT RISE FALL}
proc entries {path} {
    set text [read_text $path]
    if {![regexp {\n    specify\n(.*?)\n    endspecify\n} $text -> block]} {
        error "$path has no specify block"
    }
    set out {}
    foreach line [split $block \n] {
        if {[regexp {^        (?:if \((.+)\) )?\((\w+) ([-+]?=>) (\w+)\) = \(([0-9.]+), ([0-9.]+)\);$} $line -> cond pin arrow o r f]} {
            lappend out [list $cond $pin $arrow $o $r $f]
        } else {
            error "$path: an entry not in the writer's form: $line"
        }
    }
    return $out
}

# Compare each entry with the cell_rise and cell_fall at (3, 3) of the
# timing group it names; returns the differences (none is a pass)
proc against_liberty {libfile cell model} {
    set lib [libread::read $libfile]
    set groups [libread::timings $lib $cell]
    set problems {}
    set used 0
    foreach e [entries $model] {
        lassign $e cond pin arrow o rise fall
        set match {}
        foreach t $groups {
            if {[dict get $t related_pin] eq $pin && [dict get $t pin] eq $o && [dict get $t when] eq $cond} {
                lappend match $t
            }
        }
        if {[llength $match] != 1} {
            lappend problems "$cell: [llength $match] timing groups for '$cond' $pin to $o"
            continue
        }
        incr used
        set t [lindex $match 0]
        set want [list [format %.3f [libread::value $lib [dict get $t tables cell_rise] 3 3]] \
                      [format %.3f [libread::value $lib [dict get $t tables cell_fall] 3 3]]]
        if {$want ne [list $rise $fall]} {
            lappend problems "$cell: '$cond' $pin to $o is ($rise, $fall), Liberty ($want)"
        }
        set sense [dict get $t timing_sense]
        set arrow_want [dict get {positive_unate +=> negative_unate -=> non_unate =>} $sense]
        if {$arrow ne $arrow_want} {
            lappend problems "$cell: '$cond' $pin to $o is $arrow for $sense"
        }
    }
    if {$used != [llength $groups]} {
        lappend problems "$cell: $used entries for [llength $groups] timing groups"
    }
    return $problems
}

# Models from the ss case, written once
set ss ""
proc ss_models {} {
    global ss
    if {$ss ne ""} { return $ss }
    lassign [write_models [case specify_ss.lib]] code log out
    if {$code != 0} { error "char/verilog.tcl on specify_ss.lib exited $code:\n$log" }
    set ss $out
    return $out
}

# Simulate a model in iverilog with a bench body; returns what it printed
proc simulate {model bench} {
    set iverilog [agtest::need_tool iverilog]
    set vvp [agtest::need_tool vvp]
    set dir [agtest::tmpdir sim]
    set tb [file join $dir tb.v]
    set f [open $tb w]
    puts $f "`timescale 1ns / 1ps\nmodule tb;\n$bench\nendmodule"
    close $f
    lassign [agtest::run $iverilog -gspecify -o [file join $dir tb.vvp] $tb $model] code log
    if {$code != 0} { error "iverilog on $model exited $code:\n$log" }
    lassign [agtest::run $vvp -n [file join $dir tb.vvp]] code log
    if {$code != 0} { error "vvp exited $code:\n$log" }
    return [string trim $log]
}

test verilog-0.1 {char/verilog.tcl, char/libread.tcl and the ss and tt cases exist} -body {
    lmap p [list [agtest::path char verilog.tcl] [agtest::path char libread.tcl] \
                [case specify_ss.lib] [case specify_tt.lib]] { file isfile $p }
} -result {1 1 1 1}

test verilog-1.1 {the writer writes every cell of the ss case} -body {
    lsort [lmap p [glob -directory [ss_models] *.v] { file tail $p }]
} -result {ag_inv_1.v ag_nand2_1.v ag_xor2_1.v}

foreach cell {ag_inv_1 ag_nand2_1 ag_xor2_1} {
    test verilog-1.2.$cell "$cell: each specify entry is its timing group's (cell_rise, cell_fall) at (3, 3)" -body {
        against_liberty [case specify_ss.lib] $cell [file join [ss_models] $cell.v]
    } -result {}
}

# Hand-read from the case's formula: 12 + 0.21 * 100 + 9400 * 0.0124 and
# 15 + 0.19 * 100 + 11800 * 0.0124
test verilog-1.3 {ag_inv_1's entry is (149.560, 180.320), as worked by hand} -body {
    entries [file join [ss_models] ag_inv_1.v]
} -result {{{} A -=> Y 149.560 180.320}}

test verilog-1.4 {xor2 gets one conditional entry a when} -body {
    lmap e [entries [file join [ss_models] ag_xor2_1.v]] { lrange $e 0 3 }
} -result {{!B A +=> X} {B A -=> X} {!A B +=> X} {A B -=> X}}

test verilog-1.5 {the header names the library, the corner and the point in ns and pF} -body {
    set text [read_text [file join [ss_models] ag_nand2_1.v]]
    list [regexp {library ag_ss_025C_0v50,\n// corner ss_025C_0v50,} $text] \
        [regexp {third input transition of the tables, 100 ns,} $text] \
        [regexp {third load, 0.0124 pF \(FO4; four ag_inv_1 A pins are 0.0124 pF\)} $text]
} -result {1 1 1}

test verilog-1.6 {the model keeps its supplies under USE_POWER_PINS and its function} -body {
    set text [read_text [file join [ss_models] ag_xor2_1.v]]
    list [regexp {`ifdef USE_POWER_PINS\n    inout  wire VGND,\n    inout  wire VNB,\n    inout  wire VPB,\n    inout  wire VPWR,\n`endif\n} $text] \
        [regexp {\n    assign X = \(A\^B\);\n} $text] [regexp {`timescale 1ns / 1ps} $text]
} -result {1 1 1}

# iverilog applies (rise, fall) to the output's edge: A rising makes Y fall
test verilog-1.7 {in iverilog the inverter's Y falls 180.32 ns and rises 149.56 ns after A} -body {
    simulate [file join [ss_models] ag_inv_1.v] {
    reg a = 1; wire y;
    ag_inv_1 dut (.A(a), .Y(y));
    initial begin
        #1000 a = 0; #1000 a = 1; #1000 $finish(0);
    end
    always @(y) if ($realtime > 500) $display("%.3f %b", $realtime, y);}
} -result "1149.560 1\n2180.320 0"

# Raise A with B high, then drop B with A high: the entries if (B) (A -=> X)
# and if (A) (B -=> X) give X's fall and rise
test verilog-1.8 {in iverilog the xor2 takes the entry whose condition holds} -body {
    simulate [file join [ss_models] ag_xor2_1.v] {
    reg a = 0, b = 1; wire x;
    ag_xor2_1 dut (.A(a), .B(b), .X(x));
    initial begin
        #1000 a = 1; #1000 b = 0; #1000 $finish(0);
    end
    always @(x) if ($realtime > 900) $display("%.3f %b", $realtime, x);}
} -result "1553.880 0\n2563.400 1"

test verilog-1.9 {the models compile with USE_POWER_PINS} -body {
    set iverilog [agtest::need_tool iverilog]
    set dir [agtest::tmpdir power]
    lassign [agtest::run $iverilog -gspecify -DUSE_POWER_PINS -o [file join $dir all.vvp] \
                 {*}[lsort [glob -directory [ss_models] *.v]]] code log
    list $code $log
} -result {0 {}}

test verilog-1.10 {the tt case gives its own corner and values} -body {
    lassign [write_models [case specify_tt.lib] ag_inv_1] code log out
    set model [file join $out ag_inv_1.v]
    list $code [regexp {corner tt_025C_0v50,} [read_text $model]] \
        [against_liberty [case specify_tt.lib] ag_inv_1 $model]
} -result {0 1 {}}

# Pick the slowest where groups have no when: in the nowhen case A's rise
# is the first group's and its fall the second's, B's the other way round
test verilog-2.1 {groups without a when give one entry with the slowest rise and fall} -body {
    lassign [write_models [case specify_nowhen.lib] ag_xor2_1] code log out
    list $code [entries [file join $out ag_xor2_1.v]]
} -result {0 {{{} A => X 544.240 553.880} {{} B => X 563.400 568.960}}}

test verilog-2.2 {a 3 x 3 grid has the point, at its last index} -body {
    lassign [write_models [case specify_3x3.lib] ag_inv_1] code log out
    list $code [entries [file join $out ag_inv_1.v]]
} -result {0 {{{} A -=> Y 149.560 180.320}}}

test verilog-2.3 {a 3 x 2 grid has no third load: the writer fails and names the table} -body {
    lassign [write_models [case specify_3x2.lib] ag_inv_1] code log out
    list [expr {$code != 0}] [file exists [file join $out ag_inv_1.v]] \
        [regexp {specify_3x2.lib:\d+: cell_rise has no point \(3, 3\): it is 3 by 2} $log]
} -result {1 0 1}

test verilog-2.4 {a cell whose tables put the point at other slews fails} -body {
    lassign [write_models [case specify_odd_slew.lib] ag_inv_1] code log out
    list [expr {$code != 0}] [file exists [file join $out ag_inv_1.v]] \
        [regexp {specify_odd_slew.lib:\d+: ag_inv_1 cell_fall from A has its point at 110 ns} $log]
} -result {1 0 1}

# Garbled files: the reader fails and names the file and line
foreach {n name line pattern} {
    1 specify_unbalanced.lib   27 {group library \(ag_ss_025C_0v50\) opened on line 3 has no closing brace}
    2 specify_extra_brace.lib  29 {a closing brace with no open group}
    3 specify_short_row.lib    23 {cell_rise values row 2 is 1 long, its index calls for 2}
    4 specify_no_semicolon.lib 14 {missing ';' after attribute direction}
} {
    test verilog-3.$n "the reader fails on $name at line $line" -body {
        set path [case $name]
        list [catch {libread::read $path} message] \
            [expr {[string first "$path:$line: " $message] == 0}] \
            [regexp "$pattern\$" $message]
    } -result {1 1 1}
}

test verilog-3.5 {the writer fails on a garbled file and writes nothing} -body {
    lassign [write_models [case specify_short_row.lib]] code log out
    list [expr {$code != 0}] [glob -nocomplain -directory $out *.v] [regexp {specify_short_row.lib:23:} $log]
} -result {1 {} 1}

test verilog-3.6 {a missing Liberty file fails in the reader and the writer} -body {
    set path [file join [agtest::tmpdir none] nokit.lib]
    set a [catch {libread::read $path} message]
    lassign [write_models $path] code log out
    list $a [regexp {no such Liberty file} $message] [expr {$code != 0}] [glob -nocomplain -directory $out *.v]
} -result {1 1 1 {}}

test verilog-3.7 {a cell missing from the Liberty fails} -body {
    lassign [write_models [case specify_3x3.lib] ag_nand2_1] code log out
    list [expr {$code != 0}] [file exists [file join $out ag_nand2_1.v]] [regexp {no cell ag_nand2_1} $log]
} -result {1 0 1}

test verilog-3.8 {a library in ps fails, for the models print its numbers as ns} -body {
    lassign [write_models [case specify_ps.lib] ag_inv_1] code log out
    list [expr {$code != 0}] [file exists [file join $out ag_inv_1.v]] [regexp {time_unit is '1ps', not 1ns} $log]
} -result {1 0 1}

test verilog-3.9 {without -lib the writer stops with its usage} -body {
    set out [agtest::tmpdir nolib]
    lassign [agtest::run [info nameofexecutable] [agtest::path char verilog.tcl] $out] code log
    list $code [string match {usage: *-lib LIBERTY*} $log] [glob -nocomplain -directory $out *.v]
} -result {2 1 {}}

agtest::finish
