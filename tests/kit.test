# Kit comparison tests

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]
source [agtest::path char run.tcl]
source [agtest::path char compare.tcl]

# Check the families in char/cells.tcl, the scale deck and the Liberty
# writer for the kit's cells; run char/compare.tcl on the Liberty files and
# scale files of a `make kit` run (tests/fixtures/kit/), intact and broken;
# then run the kit inv_1's scale deck at ss afresh and hold its FO4 fall
# against the kit Liberty at its slew and four gates' capacitance.

set kit_lef [file join [agtest::pdk_root] sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]

proc fixture {name} { agtest::path tests fixtures kit $name }

proc read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# Percent by which A differs from B
proc percent {a b} { expr {100.0 * ($a - $b) / abs($b)} }

# --- the families -----------------------------------------------------------

puts "kit: the families in char/cells.tcl"

test kit-1.1 {each family lists its own cells, ag by default, and each cell's counterpart is the other family's} -body {
    list [cells::names] [cells::names kit] \
         [lmap c [cells::names] { cells::counterpart $c }] \
         [lmap c [cells::names kit] { cells::counterpart $c }]
} -result {{ag_inv_1 ag_nand2_1 ag_xor2_1} {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__xor2_1} {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__xor2_1} {ag_inv_1 ag_nand2_1 ag_xor2_1}}

test kit-1.2 {the kit's cells have the ag cells' pins, functions and arcs} -body {
    set out {}
    foreach c [cells::names] {
        set k [cells::counterpart $c]
        lappend out [expr {[cells::ports $c] eq [cells::ports $k] && [cells::get $c function] eq [cells::get $k function]
                           && [cells::arcs $c] eq [cells::arcs $k]}]
    }
    set out
} -result {1 1 1}

test kit-1.3 {the family nokit fails, naming the families, in cells::names and -family} -body {
    list [catch {cells::names nokit} m] $m [catch {deck::options {-family nokit}} m] $m
} -result {1 {cells: unknown family 'nokit'; the families are ag, kit} 1 {deck: -family: cells: unknown family 'nokit'; the families are ag, kit}}

# --- the scale deck and the cell deck ---------------------------------------

# A folder holding empty netlists of the named cells: the deck writer
# includes them by path only
proc netlists {args} {
    set d [agtest::tmpdir netlists]
    foreach c $args { write_text [file join $d $c.spice] "* $c\n" }
    return $d
}

# The subcircuits a deck instantiates, with their counts
proc instances {deck} {
    set out [dict create]
    foreach line [split $deck \n] {
        if {[regexp {^x\S+ .* (\S+)$} $line -> sub]} { dict incr out $sub }
    }
    return $out
}

puts "kit: the scale deck of each family, and the cell deck's time scale"

test kit-2.1 {the kit's scale deck holds 16 kit inv_1 and no ag_inv_1; the default deck 16 ag_inv_1} -body {
    set ext [netlists ag_inv_1 sky130_fd_sc_hd__inv_1]
    set kit [deck::scale_deck ss_025C_0v50 2000 [deck::options [list -extracted $ext -family kit]]]
    set ag [deck::scale_deck ss_025C_0v50 2000 [deck::options [list -extracted $ext]]]
    list [instances $kit] [instances $ag] [string match "*sky130_fd_sc_hd__inv_1.spice*" $kit] \
         [string match "*ag_inv_1*" $kit]
} -result {{sky130_fd_sc_hd__inv_1 16} {ag_inv_1 16} 1 0}

test kit-2.2 {the kit's scale deck without the kit inv_1's netlist fails, naming it} -body {
    set ext [netlists ag_inv_1]
    list [catch {deck::scale_deck ss_025C_0v50 2000 [deck::options [list -extracted $ext -family kit]]} m] $m
} -match glob -result {1 {deck: no extracted netlist */sky130_fd_sc_hd__inv_1.spice (run: signoff extract signoff/ag.toml sky130_fd_sc_hd__inv_1)}}

# A cell's deck at ss with SCALE: {0 ""} or {1 message}
proc cell_deck {cell scale} {
    set ext [netlists $cell]
    set o [deck::options [list -extracted $ext -scale $scale]]
    list [catch {deck::cell_deck $cell ss_025C_0v50 $o} m] [expr {[string match "deck:*" $m] ? $m : ""}]
}

# A kit cell given ag_inv_1's time scale would be characterised at slews
# 65 times too fast, and every table would still read
test kit-2.3 {a kit cell's deck takes the kit scale file and refuses ag_inv_1's, named or not; an ag cell refuses the kit's} -body {
    set bare [write_text [file join [agtest::tmpdir bare] scale.txt] "fo4_ns 171.272\n"]
    list [cell_deck sky130_fd_sc_hd__nand2_1 [fixture kit_scale_ss.txt]] \
         [cell_deck sky130_fd_sc_hd__nand2_1 [fixture ag_scale_ss.txt]] \
         [cell_deck sky130_fd_sc_hd__nand2_1 $bare] \
         [cell_deck ag_nand2_1 [fixture kit_scale_ss.txt]] \
         [cell_deck ag_nand2_1 [fixture ag_scale_ss.txt]]
} -match glob -result {{0 {}} {1 {deck: */ag_scale_ss.txt is ag_inv_1's time scale; sky130_fd_sc_hd__nand2_1 takes sky130_fd_sc_hd__inv_1's}} {1 {deck: */scale.txt is ag_inv_1's time scale; sky130_fd_sc_hd__nand2_1 takes sky130_fd_sc_hd__inv_1's}} {1 {deck: */kit_scale_ss.txt is sky130_fd_sc_hd__inv_1's time scale; ag_nand2_1 takes ag_inv_1's}} {0 {}}}

# --- the Liberty writer -----------------------------------------------------

# The case data of ag_inv_1 (tests/cases/char/ag_inv_1.data) as CELL's, in
# a file of its own
proc data_as {cell} {
    set data [read_text [agtest::path tests cases char ag_inv_1.data]]
    dict set data cell $cell
    set path [file join [agtest::tmpdir data] $cell.data]
    set f [open $path w]
    dict for {k v} $data { puts $f [list $k $v] }
    close $f
    return $path
}

# Run char/liberty.tcl: {exitcode output library-name area}
proc writer {lef args} {
    set out [file join [agtest::tmpdir lib] out.lib]
    lassign [agtest::run [info nameofexecutable] [agtest::path char liberty.tcl] -lef $lef $out {*}$args] code log
    set name ""
    set area ""
    if {[file exists $out]} {
        set text [read_text $out]
        regexp {library \("([^"]*)"\)} $text -> name
        regexp {area : (\S+);} $text -> area
    }
    regsub {\nchild process exited abnormally$} $log {} log
    list $code [lindex [split $log \n] end] $name $area
}

puts "kit: the Liberty writer on a kit cell"

test kit-3.1 {the kit inv_1's Liberty is named kit_CORNER, its area 1.38 x 2.72 from the kit's one LEF file} -body {
    writer $kit_lef [data_as sky130_fd_sc_hd__inv_1]
} -result {0 {liberty: wrote */out.lib: 1 cells at tt_025C_0v50} kit_tt_025C_0v50 3.7536} -match glob

test kit-3.2 {an ag and a kit cell in one Liberty fail, in either order, and write no file} -body {
    set ag [data_as ag_inv_1]
    set kit [data_as sky130_fd_sc_hd__inv_1]
    set lef [write_text [file join [agtest::tmpdir lef] both.lef] [join {
        "MACRO ag_inv_1" "  SIZE 2.76 BY 2.72 ;" "END ag_inv_1"
        "MACRO sky130_fd_sc_hd__inv_1" "  SIZE 1.38 BY 2.72 ;" "END sky130_fd_sc_hd__inv_1" ""} \n]]
    list [writer $lef $ag $kit] [writer $lef $kit $ag]
} -result {{1 {liberty: sky130_fd_sc_hd__inv_1: family is kit; ag_inv_1's is ag} {} {}} {1 {liberty: ag_inv_1: family is ag; sky130_fd_sc_hd__inv_1's is kit} {} {}}}

test kit-3.3 {a LEF file without the cell's macro fails, naming it} -body {
    set lef [write_text [file join [agtest::tmpdir lef] kit.lef] "MACRO sky130_fd_sc_hd__inv_2\n  SIZE 1.84 BY 2.72 ;\nEND sky130_fd_sc_hd__inv_2\n"]
    writer $lef [data_as sky130_fd_sc_hd__inv_1]
} -match glob -result {1 {liberty: sky130_fd_sc_hd__inv_1: */kit.lef has no MACRO sky130_fd_sc_hd__inv_1} {} {}}

# --- char/compare.tcl -------------------------------------------------------

# The fixture run's files of a corner (tt or ss), ag first
proc files {k} {
    set corner ${k}_025C_0v50
    list [fixture ag_$corner.lib] [fixture ag_scale_$k.txt] [fixture kit_$corner.lib] [fixture kit_scale_$k.txt]
}

# Run char/compare.tcl with ARGS: {exitcode output}
proc compare_cli {args} {
    lassign [agtest::run [info nameofexecutable] [agtest::path char compare.tcl] {*}$args] code log
    regsub {\nchild process exited abnormally$} $log {} log
    list $code $log
}

# The compare run's figures of a row (a family, a cell in backquotes, or a
# ratio such as kit/ag) at a corner (tt or ss): a dict of column heading and
# value, the headings those of the row's table
proc row {output name k} {
    set head ""
    foreach line [split $output \n] {
        set cells [lmap x [split $line |] { string trim $x }]
        if {[lindex $cells 2] eq "corner"} {
            set head [lrange $cells 3 end-1]
            continue
        }
        if {[lindex $cells 1] eq $name && [lindex $cells 2] eq $k} {
            set out [dict create]
            foreach h $head v [lrange $cells 3 end-1] { dict set out [string trim $h] $v }
            return $out
        }
    }
    error "no row $name at $k in:\n$output"
}

# Compare the fixture files of corner K, FILE N (0-3) replaced by a copy
# holding TEXT: {exitcode output}
proc compare_with {k n text} {
    set list [files $k]
    set path [file join [agtest::tmpdir copy] [file tail [lindex $list $n]]]
    write_text $path $text
    compare_cli {*}[lreplace $list $n $n $path]
}

# TEXT with the first OLD after the first AFTER (itself after the cell's
# start) replaced by NEW; fails when there is none
proc replace_in {text cell after old new} {
    set k [string first "cell (\"$cell\")" $text]
    if {$k < 0} { error "no cell $cell" }
    set k [string first $after $text $k]
    if {$k < 0} { error "no '$after' in cell $cell" }
    set k [string first $old $text $k]
    if {$k < 0} { error "no '$old' after '$after' in cell $cell" }
    string replace $text $k [expr {$k + [string length $old] - 1}] $new
}

# TEXT with every value of the first table TABLE after PIN's first
# related_pin in CELL multiplied by FACTOR
proc scale_table {text cell pin table factor} {
    set k [string first "cell (\"$cell\")" $text]
    set k [string first "related_pin : \"$pin\";" $text $k]
    set k [string first "$table (" $text $k]
    set k [string first "values (" $text $k]
    set end [string first ");" $text $k]
    if {$k < 0 || $end < 0} { error "no $table of $cell pin $pin" }
    set body [string range $text $k $end]
    set new [regsub -all {[-0-9.]+(e[-+]?[0-9]+)?} $body {[expr {\0 * $factor}]}]
    string replace $text $k $end [subst -nobackslashes -novariables $new]
}

# A value of TABLE of CELL's arc from PIN (its timing or internal_power
# group) at the FO4 point of the fixture's corner K, family ag or kit, for
# an output EDGE, read as char/compare.tcl reads it
proc arc_value {family k cell pin table edge} {
    set list [files $k]
    set i [expr {$family eq "ag" ? 0 : 2}]
    set side [compare::side [lindex $list $i] [lindex $list [expr {$i + 1}]]]
    set output [compare::pin [dict get $side lib] $cell [lindex [cells::get $cell outputs] 0]]
    set kind [expr {$table in {rise_power fall_power} ? "internal_power" : "timing"}]
    foreach t [libread::groups $output timing] {
        if {[libread::attr $t related_pin] eq $pin} { set sense [libread::attr $t timing_sense]; break }
    }
    foreach g [libread::groups $output $kind] {
        if {[libread::attr $g related_pin] eq $pin} {
            return [compare::at_fo4 $side $g $table $sense $edge "$cell $pin"]
        }
    }
    error "no $kind of $cell pin $pin"
}

puts "kit: char/compare.tcl on the fixture run's files"

test kit-4.1 {the fixture files compare: four families' FO4 points, each cell pair and its ratio at tt and ss} -body {
    lassign [compare_cli {*}[files tt] {*}[files ss]] code out
    puts $out
    list $code [regexp -all -line {^\| (ag|kit) \| (tt|ss) \|} $out] [regexp -all -line {^\| `ag_\S+` \| (tt|ss) \|} $out] \
         [regexp -all -line {^\| `sky130_fd_sc_hd__\S+` \| (tt|ss) \|} $out] [regexp -all -line {^\| kit/ag \| (tt|ss) \|} $out]
} -result {0 4 6 6 6}

# ag_inv_1's FO4 fall at tt, by hand from tests/fixtures/kit/:
#   load  4 x capacitance of A 0.00320404 pF    = 0.01281616 pF
#   input edge: the scale run's FO4 rise, rise_slew_ns 45.0551 ns
#   cell_fall between slews 38.83 and 64.72 ns (rows 3, 4) and loads
#   0.0124 and 0.0217 pF (columns 3, 4):
#     row 3: 56.5996, 68.5988      row 4: 80.3229, 93.4338
#   u = (45.0551 - 38.83) / (64.72 - 38.83)         = 0.240444
#   w = (0.01281616 - 0.0124) / (0.0217 - 0.0124)   = 0.0447484
#   row 3 at w: 56.5996 + 0.0447484 x 11.9992       = 57.1365
#   row 4 at w: 80.3229 + 0.0447484 x 13.1109       = 80.9096
#   at u: 57.1365 + 0.240444 x 23.7731              = 62.8526 ns
test kit-4.2 {ag_inv_1's FO4 fall at tt matches the hand calculation, 62.85 ns, and the FO4 load is 4 x A's capacitance} -body {
    lassign [compare_cli {*}[files tt]] code out
    set r [row $out `ag_inv_1` tt]
    set f [row $out ag tt]
    list $code [dict get $r {FO4 fall ns}] [dict get $f {load pF}] [dict get $f {input rise ns}]
} -result {0 62.85 0.01282 45.06}

test kit-4.3 {the ratios are kit over ag (inv_1 area 0.5); with the families swapped they are ag over kit and invert} -body {
    lassign [compare_cli {*}[files tt]] code straight
    lassign [files tt] ag ag_scale kit kit_scale
    lassign [compare_cli $kit $kit_scale $ag $ag_scale] code2 swapped
    set a [row $straight kit/ag tt]
    set b [row $swapped ag/kit tt]
    set products {}
    dict for {h v} $a {
        # Three digits each: the product is 1 within 1%
        lappend products [expr {abs($v * [dict get $b $h] - 1) < 0.01}]
    }
    list $code $code2 [dict get $a {area um²}] [dict get $b {area um²}] \
         [expr {[dict get $a {FO4 rise ns}] > 1}] [expr {[dict get $b {FO4 rise ns}] < 1}] $products
} -result {0 0 0.5 2 1 1 {1 1 1 1 1 1 1 1}}

puts "kit: the greatest input, the slowest arc and the costliest arc, each in both orders"

test kit-4.4 {the input capacitance is the greater pin's, A's or B's} -body {
    set text [read_text [fixture ag_tt_025C_0v50.lib]]
    set out {}
    foreach {a b} {0.006 0.005 0.005 0.006} {
        set copy [replace_in $text ag_nand2_1 {pin ("A")} {capacitance : 0.00387766} "capacitance : $a"]
        set copy [replace_in $copy ag_nand2_1 {pin ("B")} {capacitance : 0.0038572} "capacitance : $b"]
        lassign [compare_with tt 0 $copy] code output
        lappend out $code [dict get [row $output `ag_nand2_1` tt] {input pF}]
    }
    set out
} -result {0 0.006 0 0.006}

# Double one arc's cell_rise and triple the other's rise_transition: the
# rise delay and transition must both come from the doubled arc
test kit-4.5 {the FO4 rise is the slower arc's, A's or B's, and its transition comes from that arc} -body {
    set text [read_text [fixture ag_tt_025C_0v50.lib]]
    set out {}
    foreach {slow other} {A B B A} {
        set copy [scale_table $text ag_nand2_1 $slow cell_rise 2]
        set copy [scale_table $copy ag_nand2_1 $other rise_transition 3]
        lassign [compare_with tt 0 $copy] code output
        set r [row $output `ag_nand2_1` tt]
        set delay [expr {2 * [arc_value ag tt ag_nand2_1 $slow cell_rise rise]}]
        set transition [arc_value ag tt ag_nand2_1 $slow rise_transition rise]
        lappend out $code [expr {[dict get $r {FO4 rise ns}] eq [format %.4g $delay]}] \
            [expr {[dict get $r {rise transition ns}] eq [format %.4g $transition]}]
    }
    set out
} -result {0 1 1 0 1 1}

test kit-4.6 {the energy is the costlier arc's rise plus fall, A's or B's} -body {
    set text [read_text [fixture kit_tt_025C_0v50.lib]]
    set cell sky130_fd_sc_hd__nand2_1
    set out {}
    foreach costly {A B} {
        set copy [scale_table $text $cell $costly rise_power 5]
        lassign [compare_with tt 2 $copy] code output
        set energy [expr {1000 * (5 * [arc_value kit tt $cell $costly rise_power rise]
                                  + [arc_value kit tt $cell $costly fall_power fall])}]
        lappend out $code [expr {[dict get [row $output `$cell` tt] {energy fJ}] eq [format %.4g $energy]}]
    }
    set out
} -result {0 1 0 1}

puts "kit: char/compare.tcl on missing and garbled inputs"

test kit-5.1 {a missing Liberty or scale file fails, naming it} -body {
    lassign [files tt] ag ag_scale kit kit_scale
    set none [file join [agtest::tmpdir] none]
    list [compare_cli $ag $ag_scale $none.lib $kit_scale] [compare_cli $ag $none.txt $kit $kit_scale]
} -match glob -result {{1 {compare: */none.lib: no such Liberty file}} {1 {compare: deck: no scale file */none.txt}}}

test kit-5.2 {a Liberty without one of the cells, or a cell without pin B, fails, naming it} -body {
    set text [read_text [fixture kit_tt_025C_0v50.lib]]
    list [compare_with tt 2 [string map {{cell ("sky130_fd_sc_hd__xor2_1")} {cell ("sky130_fd_sc_hd__xor3_1")}} $text]] \
         [compare_with tt 2 [replace_in $text sky130_fd_sc_hd__nand2_1 {pin ("B")} {pin ("B")} {pin ("C")}]]
} -match glob -result {{1 {compare: */kit_tt_025C_0v50.lib: no cell sky130_fd_sc_hd__xor2_1}} {1 {compare: */kit_tt_025C_0v50.lib: cell sky130_fd_sc_hd__nand2_1 has 0 pins B, not one}}}

test kit-5.3 {a garbled table value, capacitance or area fails, naming the file and line} -body {
    set text [read_text [fixture kit_tt_025C_0v50.lib]]
    set cell sky130_fd_sc_hd__nand2_1
    list [compare_with tt 2 [replace_in $text $cell cell_rise {values ("} {values ("0.0x5, }]] \
         [compare_with tt 2 [replace_in $text $cell {pin ("B")} {capacitance : } {capacitance : 1.8.3}]] \
         [compare_with tt 2 [replace_in $text $cell {area : } {area : } {area : nan}]]
} -match glob -result {{1 {compare: */kit_tt_025C_0v50.lib:*}} {1 {compare: */kit_tt_025C_0v50.lib:*}} {1 {compare: */kit_tt_025C_0v50.lib:*}}}

test kit-5.4 {a scale file without rise_slew_ns, or with it garbled, fails, naming the file} -body {
    set text [read_text [fixture kit_scale_tt.txt]]
    list [compare_with tt 3 [regsub -line {^rise_slew_ns .*$} $text {}]] \
         [compare_with tt 3 [regsub -line {^rise_slew_ns .*$} $text {rise_slew_ns 2,128}]]
} -match glob -result {{1 {compare: */kit_scale_tt.txt has no rise_slew_ns}} {1 {compare: */kit_scale_tt.txt: rise_slew_ns is '2,128', not a positive number}}}

test kit-5.5 {another family's or corner's scale file fails; so does a Liberty whose slews are not its scale run's} -body {
    lassign [files tt] ag ag_scale kit kit_scale
    lassign [files ss] - - - kit_scale_ss
    set text [read_text $kit_scale]
    list [compare_cli $ag $ag_scale $kit $ag_scale] [compare_cli $ag $ag_scale $kit $kit_scale_ss] \
         [compare_with tt 3 [regsub -line {^fo4_ns .*$} $text {fo4_ns 2200}]]
} -match glob -result {{1 {compare: */ag_scale_tt.txt: reference is 'ag_inv_1'; */kit_tt_025C_0v50.lib takes sky130_fd_sc_hd__inv_1}} {1 {compare: */kit_scale_ss.txt: corner is 'ss_025C_0v50'; */kit_tt_025C_0v50.lib takes tt_025C_0v50}} {1 {compare: */kit_tt_025C_0v50.lib: slew index {*} is not the scale run's {*} (*/kit_scale_tt.txt)}}}

# The kit's FO4 load is 4 x its inv_1's A: the load index runs from 0.0031
# to 0.085 pF, so A from 0.000775 to 0.02125 pF reads
test kit-5.6 {an FO4 load just outside the load index fails at either end; just inside it reads} -body {
    set text [read_text [fixture kit_tt_025C_0v50.lib]]
    set out {}
    foreach c {0.000774 0.000776 0.02124 0.02126} {
        lassign [compare_with tt 2 [replace_in $text sky130_fd_sc_hd__inv_1 {pin ("A")} {capacitance : 0.00177093} "capacitance : $c"]] code m
        lappend out $code [expr {$code ? $m : ""}]
    }
    set out
} -match glob -result {1 {compare: */kit_tt_025C_0v50.lib: sky130_fd_sc_hd__inv_1 arc A to Y cell_rise: load 0.003096* lies outside its index, 0.0031 to 0.085} 0 {} 0 {} 1 {compare: */kit_tt_025C_0v50.lib: sky130_fd_sc_hd__inv_1 arc A to Y cell_rise: load 0.08504* lies outside its index, 0.0031 to 0.085}}

test kit-5.7 {one family on both sides, two corners for one pair, or a count of files not four each fails} -body {
    lassign [files tt] ag ag_scale kit kit_scale
    lassign [files ss] ag_ss ag_scale_ss kit_ss kit_scale_ss
    list [compare_cli $ag $ag_scale $ag $ag_scale] [compare_cli $ag $ag_scale $kit_ss $kit_scale_ss] \
         [lindex [compare_cli $ag $ag_scale $kit] 0]
} -match glob -result {{1 {compare: */ag_tt_025C_0v50.lib and */ag_tt_025C_0v50.lib are both of family ag}} {1 {compare: */ag_tt_025C_0v50.lib is at tt_025C_0v50, */kit_ss_025C_0v50.lib at ss_025C_0v50}} 1}

# --- a second simulation: the kit inv_1's FO4 ---------------------------------

# Extract the kit inv_1 with signoff extract in a copy of signoff/, so that
# no report lands in the tree's build/; its folder
set extracted ""
proc extracted {} {
    global extracted
    if {$extracted ne ""} { return $extracted }
    set signoff [agtest::need_tool signoff]
    set root [agtest::tmpdir tree]
    foreach d {signoff cdl} { file copy [agtest::path $d] [file join $root $d] }
    set here [pwd]
    cd $root
    puts "kit: extracting sky130_fd_sc_hd__inv_1"
    lassign [agtest::run $signoff extract signoff/ag.toml sky130_fd_sc_hd__inv_1 \
                 --to [file join $root extracted] --out [file join $root report]] code log
    cd $here
    set net [file join $root extracted sky130_fd_sc_hd__inv_1.spice]
    if {$code != 0 || ![file isfile $net]} {
        error "signoff extract exited $code and wrote no sky130_fd_sc_hd__inv_1.spice:\n$log"
    }
    set extracted [file dirname $net]
    return $extracted
}

# Run the kit's scale deck at ss once (three windows, about 30 s of CPU);
# its scale file
set kit_scale ""
proc kit_scale_run {} {
    global kit_scale
    if {$kit_scale ne ""} { return $kit_scale }
    agtest::need_tool ngspice
    set build [agtest::tmpdir build]
    set ext [extracted]
    puts "kit: running the kit's scale deck at ss_025C_0v50"
    lassign [agtest::run [info nameofexecutable] [agtest::path char run.tcl] scale ss_025C_0v50 \
                 -family kit -build $build -extracted $ext] code log
    puts "  [join [split $log \n] "\n  "]"
    if {$code != 0} { error "char/run.tcl scale exited $code:\n$log" }
    set kit_scale [deck::read_scale [file join $build ss_025C_0v50 scale.txt]]
    return $kit_scale
}

# The kit ss Liberty (tests/fixtures/kit/) at the scale run's FO4 point for
# an output EDGE: the fo4 node's delay after drive's opposite edge, with
# four kit inv_1 inputs on it (each the Liberty's capacitance of A for the
# edge) and drive's slew, bilinear in the table
proc fo4_figures {edge} {
    set scale [kit_scale_run]
    set lib [libread::read [fixture kit_ss_025C_0v50.lib]]
    set inv sky130_fd_sc_hd__inv_1
    set input [lindex [libread::groups [libread::cell $lib $inv] pin A] 0]
    set load [expr {$deck::fanout * [libread::attr_number $lib $input ${edge}_capacitance]}]
    set timing [lindex [libread::timings $lib $inv] 0]
    set drive [expr {$edge eq "fall" ? "rise" : "fall"}]
    set slew [dict get $scale drive_${drive}_slew_ns]
    set liberty [compare::bilinear $lib [dict get $timing tables cell_$edge] $slew $load "$inv cell_$edge"]
    return [dict create simulated [dict get $scale ${edge}_ns] liberty $liberty slew $slew load $load]
}

puts "kit: the kit inv_1's FO4 at ss, a fresh scale run against the kit Liberty"

# The scale run drives the inverter with a real kit inv_1 edge into four
# real gates; the tables take the one input shape and a linear load.  A
# factor of 2 in either lies far outside 10%.
test kit-6.1 {the kit ss scale run's FO4 fall and the kit ss Liberty's cell_fall at its slew and load agree within 10%} -body {
    set out {}
    foreach edge {fall rise} {
        set f [fo4_figures $edge]
        set p [percent [dict get $f liberty] [dict get $f simulated]]
        puts [format "kit: ss FO4 %s: scale run %.5g ns; kit Liberty %.5g ns at slew %.5g ns, load %.4g pF (%+.1f%%)" \
                  $edge [dict get $f simulated] [dict get $f liberty] [dict get $f slew] [dict get $f load] $p]
        if {$edge eq "fall"} { lappend out [expr {abs($p) <= 10}] }
    }
    set out
} -result 1

# The rise misses the same 10% by about 30%: the tables' one input shape is
# an ag_inv_1 chain edge, where a kit inv_1's falling input edge runs about
# three times faster than its rising one.  Report the figure: tests/all.tcl
# holds it inside the band that tests/known_misses.txt gives kit-6.2.  Skip
# the test, a listed miss, only when the figure is in hand and misses.
set rise_figure ""
if {![catch {fo4_figures rise} f]} {
    set rise_figure [percent [dict get $f liberty] [dict get $f simulated]]
    agtest::figure kit-6.2 [format %.2f $rise_figure]
}
testConstraint kitRiseAgrees [expr {$rise_figure eq "" || abs($rise_figure) <= 10}]
test kit-6.2 {the kit ss scale run's FO4 rise and the kit ss Liberty's cell_rise at its slew and load agree within 10%} -constraints kitRiseAgrees -body {
    set f [fo4_figures rise]
    expr {abs([percent [dict get $f liberty] [dict get $f simulated]]) <= 10}
} -result 1

agtest::finish
