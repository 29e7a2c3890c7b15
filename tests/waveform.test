# Input waveform study tests

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]
source [agtest::path studies waveform waveform.tcl]
source [agtest::path tests cases waveform offline.tcl]

# Fit synthetic edges of known shape; pick from unequal values in both
# orders; feed the study's reader garbled output; set each limit just
# inside and just outside; write the study's output into a temporary copy
# of char/waveform.txt, never the committed file.  ngspice never runs: the
# stand-in in tests/cases/waveform/offline.tcl answers every deck with the
# figures of synthetic edges, in this process or under the study's main
# procedure.

set corner ss_025C_0v50
set grid [waveform::grid $corner]
set vdd [dict get [deck::corner $corner [agtest::path signoff ag.limits.toml]] vdd]
set benches [waveform::benches {ag_inv_1 ag_nand2_1 ag_xor2_1} $grid]

# Take the Liberty figures of each cell's slowest arc for the stand-in
set arcs {}
dict for {bench arc} $benches {
    dict set arcs [dict get $arc cell] [dict create rise [dict get $arc rise] fall [dict get $arc fall] sense [dict get $arc sense]]
}

proc case {name} { agtest::path tests cases waveform $name }

# A temporary copy of the committed char/waveform.txt
proc output_copy {} {
    set path [file join [agtest::tmpdir output] waveform.txt]
    file copy [agtest::path char waveform.txt] $path
    return $path
}

# Text of a file
proc slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Settings of the stand-in for this corner, with ARGS over them; the
# study writes into a fresh copy of char/waveform.txt
proc settings {args} {
    global vdd grid arcs
    dict merge [dict create vdd $vdd slew [dict get $grid slew] arcs $arcs build [agtest::tmpdir build] \
        output [output_copy]] $args
}

# Time of each share the study measures along an edge whose shape is
# KNOTS ({share time} in transitions from the 1% point), of TRANSITION
# seconds from START
proc crossings {knots transition start} {
    set out {}
    foreach share $waveform::shares {
        foreach {sa ta} [lrange $knots 0 end-2] {sb tb} [lrange $knots 2 end] {
            if {$share >= $sa && $share <= $sb} {
                lappend out [expr {$start + $transition * ($ta + ($tb - $ta) * ($share - $sa) / ($sb - $sa))}]
                break
            }
        }
    }
    return $out
}

# A transient line whose EDGE crosses each share at TIMES
proc line_of {edge times} {
    set d [dict create delay1 1e-9 delay2 1e-9]
    foreach share $waveform::shares t $times { dict set d [waveform::key $edge $share] $t }
    return $d
}

# The normalised edge of a synthetic rise
proc edge {knots transition start} {
    waveform::edge_of [line_of rise [crossings $knots $transition $start]] rise
}

# Largest difference between two lists of numbers
proc apart {a b} {
    set worst 0.0
    foreach x $a y $b { set worst [expr {max($worst, abs($x - $y))}] }
    return $worst
}

# Times of a shape's points
proc times_of {points} { lmap {t share} $points {set t} }

# Shares of a shape's points, as numbers
proc shares_of {points} { lmap {t share} $points {expr {double($share)}} }

# Define two edges, a straight ramp and a piecewise-linear edge whose 80%
# to 99% takes 0.92 transitions, and their points at the fit's shares
set ramp {0.01 0 0.99 1.6333333333}
set tail {0.01 0 0.20 0.30 0.80 1.30 0.99 2.22}
set ramp_fit {0 0.15 0.3166667 0.8166667 1.3166667 1.4833333 1.6333333}
set tail_fit {0 0.1421053 0.30 0.80 1.30 1.7842105 2.22}

# --- the shape fit ----------------------------------------------------------

puts "waveform: fitting synthetic edges back to their shapes"

test waveform-1.1 {a straight ramp is fitted back to its own points within 0.001, at the shares 0 to 1} -body {
    set fit [waveform::fit [list [edge $ramp 50e-9 2e-9]]]
    puts "waveform: ramp fitted as [waveform::toml $fit]"
    list [expr {[apart [times_of $fit] $ramp_fit] <= 0.001}] [shares_of $fit]
} -result {1 {0.0 0.1 0.2 0.5 0.8 0.9 1.0}}

test waveform-1.2 {a piecewise-linear edge with a long tail is fitted back within 0.001 and lies within 0.001 of its fit} -body {
    set e [edge $tail 50e-9 2e-9]
    set fit [waveform::fit [list $e]]
    puts "waveform: tail fitted as [waveform::toml $fit]"
    list [expr {[apart [times_of $fit] $tail_fit] <= 0.001}] [expr {[waveform::spread [list $e] $fit] <= 0.001}]
} -result {1 1}

test waveform-1.3 {two unequal edges give their mean in either order, and each lies half their widest gap from it} -body {
    set a [edge $ramp 50e-9 2e-9]
    set b [edge $tail 80e-9 7e-9]
    set ab [waveform::fit [list $a $b]]
    set ba [waveform::fit [list $b $a]]
    set mean [lmap x $ramp_fit y $tail_fit {expr {($x + $y) / 2}}]
    # Widest gap at 99%: 2.22 against 1.6333
    set half [expr {(2.22 - 1.6333333) / 2}]
    list [expr {$ab eq $ba}] [expr {[apart [times_of $ab] $mean] <= 0.001}] \
         [expr {abs([waveform::spread [list $a $b] $ab] - $half) <= 0.001}] \
         [expr {abs([waveform::spread [list $b $a] $ab] - $half) <= 0.001}]
} -result {1 1 1 1}

test waveform-1.4 {an edge scaled in time by 3 and moved gives the same shape and three times the transition} -body {
    set a [edge $tail 40e-9 3e-9]
    set b [edge $tail 120e-9 17e-9]
    list [expr {[apart [dict get $a shape] [dict get $b shape]] < 1e-9}] \
         [expr {abs([dict get $b transition] / [dict get $a transition] - 3) < 1e-9}] \
         [expr {[waveform::fit [list $a]] eq [waveform::fit [list $b]]}]
} -result {1 1 1}

test waveform-1.5 {share_time and scaled give hand values; a scaled shape has the transition it was given} -body {
    set shape {0 0 2 0.2 4 0.8 5 1}
    set scaled [waveform::scaled $shape 10e-9]
    set trim [waveform::scaled $waveform::trim_shape 60e-9]
    list [waveform::share_time $waveform::trim_shape 0.5] \
         [format %.4f [waveform::share_time $waveform::trim_shape 0.35]] \
         [lmap x $scaled {format %.4g $x}] \
         [lmap x [waveform::scaled {0 0 1 1} 60e-9] {format %.4g $x}] \
         [format %.6g [expr {[waveform::share_time $trim 0.8] - [waveform::share_time $trim 0.2]}]]
} -result {1.053 0.8055 {0 0 1e-08 0.2 2e-08 0.8 2.5e-08 1} {0 0 1e-07 1} 6e-08}

test waveform-1.6 {a share a shape never reaches fails; a flat stretch gives its first time} -body {
    list [catch {waveform::share_time {0 0 1 0.5 2 0.9} 0.95} m] $m \
         [format %g [waveform::share_time {0 0 1 0.5 2 0.5 3 1} 0.5]] [format %g [waveform::share_time {0 0 1 0.5 2 0.5 3 1} 0.75]]
} -result {1 {waveform: the shape '0 0 1 0.5 2 0.9' never reaches 0.95 of the swing} 1 2.5}

test waveform-1.7 {gap takes the widest difference wherever it lies, in either order; shapes at other shares fail} -body {
    set a {0 0 1.0 0.5 2.0 1}
    set b {0 0 1.2 0.5 2.1 1}
    set c {0 0 1.1 0.5 2.4 1}
    list {*}[lmap {x y} [list $a $b $b $a $a $c $c $a] {format %.3f [waveform::gap $x $y]}] \
         [catch {waveform::gap $a {0 0 1.0 0.4 2.0 1}} m] $m
} -result {0.200 0.200 0.400 0.400 1 {waveform: shapes with points at different shares: 0.5 and 0.4}}

test waveform-1.8 {spread takes the edge farthest from the shape, first or last} -body {
    set near [edge $tail 50e-9 0]
    set far [edge $ramp 50e-9 0]
    set fit [waveform::fit [list $near]]
    list [format %.3f [waveform::spread [list $near $far] $fit]] [format %.3f [waveform::spread [list $far $near] $fit]]
} -result {0.587 0.587}

test waveform-1.9 {toml writes the trim shape in the form [models] waveform takes} -body {
    waveform::toml $waveform::trim_shape
} -result {[[0, 0], [0.324, 0.1], [0.558, 0.2], [1.053, 0.5], [1.558, 0.8], [1.760, 0.9], [2.149, 1]]}

test waveform-1.10 {an edge whose 80% comes no later than its 20% fails} -body {
    set times [crossings $ramp 50e-9 0]
    set flat [line_of rise [lreplace $times 16 16 [lindex $times 4]]]
    set back [line_of rise [lreplace $times 16 16 [expr {[lindex $times 4] - 1e-9}]]]
    list [catch {waveform::edge_of $flat rise} m] $m [catch {waveform::edge_of $back rise} m] $m
} -match glob -result {1 {waveform: a rise edge with a 20%-80% transition of 0.0 s} 1 {waveform: a rise edge with a 20%-80% transition of -1.0*e-9 s}}

# --- the error in percent ---------------------------------------------------

puts "waveform: errors in percent against the real delay"

test waveform-2.1 {percent gives hand values; a delay shorter than the real one is negative, a longer one positive} -body {
    list [waveform::percent 90 100] [waveform::percent 112.5 100] \
         [format %.2f [waveform::percent 150.1e-9 176.7e-9]] [format %.2f [waveform::percent 176.7e-9 150.1e-9]]
} -result {-10.0 12.5 -15.05 17.72}

# --- picks of the greatest and the nearest ----------------------------------

# A Liberty of ag_xor2_1 whose timing groups are GROUPS, {pin when rise
# fall other} each, in that order: each table is OTHER but at the grid
# point (slew 40 ns, load 0.0124 pF), where it is RISE or FALL
proc xor_liberty {groups} {
    set text "library (\"case\") {\n  time_unit : \"1ns\";\n"
    append text "  lu_table_template (\"delay_template\") {\n    variable_1 : \"input_net_transition\";\n"
    append text "    variable_2 : \"total_output_net_capacitance\";\n    index_1(\"10, 20, 40\");\n"
    append text "    index_2(\"0.0062, 0.0124, 0.0217\");\n  }\n"
    append text "  cell (\"ag_xor2_1\") {\n    pin (\"X\") {\n      direction : \"output\";\n"
    foreach group $groups {
        lassign $group pin when rise fall other
        append text "      timing () {\n        related_pin : \"$pin\";\n        when : \"$when\";\n"
        foreach table {cell_rise cell_fall} value [list $rise $fall] {
            set rows {}
            for {set i 1} {$i <= 3} {incr i} {
                lappend rows "\"[join [lmap j {1 2 3} {expr {$i == 3 && $j == 2 ? $value : $other}}] {, }]\""
            }
            append text "        $table (\"delay_template\") {\n          values([join $rows {, }]);\n        }\n"
        }
        append text "      }\n"
    }
    append text "    }\n  }\n}\n"
    set path [file join [agtest::tmpdir liberty] case.lib]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return [dict create lib [libread::read $path] slew 30e-9 fo4 50e-9 i 3 j 2]
}

# Groups of ag_xor2_1: the greatest rise, the greatest fall, the greatest
# mean, and one greatest everywhere but the grid point
set xor_groups {
    {A !B 30 10 1} {A B 10 31 1} {B !A 21 22 1} {B A 20 20 90}
}

puts "waveform: picks of the slowest arc, the nearest count and the worst error"

test waveform-3.1 {slowest takes the group with the greatest mean of rise and fall at the grid point, in either order} -body {
    set forward [waveform::slowest ag_xor2_1 [xor_liberty $xor_groups]]
    set backward [waveform::slowest ag_xor2_1 [xor_liberty [lreverse $xor_groups]]]
    lmap arc [list $forward $backward] {
        list [dict get $arc pin] [dict get $arc when] [dict get $arc sense] [dict get $arc side]
    }
} -result {{B !A positive_unate {A 0}} {B !A positive_unate {A 0}}}

test waveform-3.2 {liberty_delay gives the table's value at a slew and a straight line between slews; outside them it fails} -body {
    set g [xor_liberty $xor_groups]
    set arc [waveform::slowest ag_xor2_1 $g]
    # Hand: 1 ns at 20 ns and 21 ns at 40 ns give 11 ns at 30 ns
    list [format %.6g [waveform::liberty_delay $g $arc rise 40e-9]] \
         [format %.6g [waveform::liberty_delay $g $arc rise 30e-9]] \
         [format %.6g [waveform::liberty_delay $g $arc fall 35e-9]] \
         [catch {waveform::liberty_delay $g $arc rise 41e-9} m] $m
} -result {2.1e-08 1.1e-08 1.675e-08 1 {waveform: transition 41 ns lies outside the slews 10 20 40}}

# Run the study's chain of BENCHES in this process with the stand-in's
# settings ARGS; {0 RESULT} or {1 MESSAGE}
proc chain_run {benches args} {
    global corner grid vdd
    offline::configure [settings {*}$args]
    set waveform::build [dict get $offline::settings build]
    set code [catch {waveform::chain $corner $grid $benches $vdd} r]
    return [list $code $r]
}
offline::install

test waveform-3.3 {chain takes the count whose mean transition lies nearer the target, first or last} -body {
    set out {}
    foreach means {{3 0.97 4 1.06} {3 0.94 4 1.02}} {
        lassign [chain_run $benches means $means] code r
        if {$code} { error $r }
        set taken [lsort -unique [lmap {bench b} $r {dict get $b count}]]
        set rise [dict get $r ag_inv_1 rise transition]
        set hand [expr {1.25 * [dict get $means $taken] * [dict get $grid slew]}]
        lappend out $taken [expr {abs($rise / $hand - 1) < 1e-9}]
    }
    set out
} -result {3 1 4 1}

# Report rows of two cells with hand errors: ramp -20 and -10, trim -5
# and +20, chain +3 and -2 percent
set rows {
    {corner ss_025C_0v50 cell ag_inv_1 output {12.4 fF} edge {A rise, Y fall} transition 100 real 100 ramp 80 trim 95 chain 103 between 100}
    {corner ss_025C_0v50 cell ag_nand2_1 output {12.4 fF} edge {B rise, Y fall} transition 100 real 50 ramp 45 trim 60 chain 49 between 50}
}

# What SCRIPT prints to stdout
proc capture {script} {
    set ::captured ""
    rename ::puts ::waveform_test_puts
    proc ::puts {args} {
        if {[llength $args] == 1} { append ::captured [lindex $args 0] \n; return }
        ::waveform_test_puts {*}$args
    }
    set code [catch {uplevel 1 $script} r]
    rename ::puts {}
    rename ::waveform_test_puts ::puts
    if {$code} { error $r }
    return $::captured
}

test waveform-3.4 {report gives each load's mean and worst of the absolute errors, the rows in either order} -body {
    set forward [capture { waveform::report $rows ss_025C_0v50 }]
    set backward [capture { waveform::report [lreverse $rows] ss_025C_0v50 }]
    list [lindex [split [string trim $forward] \n] end] [lindex [split [string trim $backward] \n] end]
} -result {{| ss_025C_0v50 | 12.4 fF | 15.0% | 20.0% | 12.5% | 20.0% | 2.5% | 3.0% |} {| ss_025C_0v50 | 12.4 fF | 15.0% | 20.0% | 12.5% | 20.0% | 2.5% | 3.0% |}}

# --- missing and garbled input ----------------------------------------------

puts "waveform: the study's reader on missing and garbled output"

# The stand-in's intact line of COPY in the last chain run
proc intact_line {copy} {
    set f [open [file join $waveform::build $::corner chain chain.log] r]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {[string match "CHAIN label 1 cell $copy *" $line]} { return $line }
    }
    error "no line of $copy in the chain log"
}

# The chain run with the line of ag_inv_1_count3 replaced by LINE
proc replaced {line} {
    global benches
    chain_run $benches drop {{CHAIN * ag_inv_1_count3}} extra [list $line]
}

test waveform-4.1 {the stand-in's intact chain output reads: every bench, rise and fall each of its shape} -body {
    lassign [chain_run $benches] code r
    if {$code} { error $r }
    set rise [crossings [dict get $offline::shapes rise] 1 0]
    set fall [crossings [dict get $offline::shapes fall] 1 0]
    list [lsort [dict keys $r]] [expr {[apart [dict get $r ag_xor2_1_fanout rise shape] $rise] < 1e-9}] \
         [expr {[apart [dict get $r ag_nand2_1 fall shape] $fall] < 1e-9}]
} -result {{ag_inv_1 ag_inv_1_fanout ag_nand2_1 ag_nand2_1_fanout ag_xor2_1 ag_xor2_1_fanout} 1 1}

test waveform-4.2 {a field name changed, an extra word at the end or within, or a line cut short fails} -body {
    chain_run $benches
    set line [intact_line ag_inv_1_count3]
    set out {}
    foreach broken [list [string map {" r20 " " r21 "} $line] "$line 1e-9" \
                        [regsub { r50 (\S+)} $line { r50 \1 7}] [string range $line 0 200]] {
        lappend out [replaced $broken]
    }
    set out
} -match glob -result {{1 {measure: ss_025C_0v50/chain: unparsed line 'CHAIN * r21 *' (expected 'r20')}} {1 {measure: ss_025C_0v50/chain: unparsed line 'CHAIN *' (extra words)}} {1 {measure: ss_025C_0v50/chain: unparsed line 'CHAIN * r50 * 7 *' (expected 'f50')}} {1 {measure: ss_025C_0v50/chain: unparsed line 'CHAIN *' (expected '*')}}}

test waveform-4.3 {an empty field, as ngspice prints a failed meas, fails naming copy and field, never read as zero} -body {
    list [chain_run $benches set {{CHAIN 1 ag_nand2_1_count4 f80 {}}}] \
         [chain_run $benches set {{CHAIN 1 ag_xor2_1_fanout_count3 delay2 {}}}]
} -result {{1 {measure: ss_025C_0v50/chain transient 1 ag_nand2_1_count4: f80 is '', not a finite number (a failed meas)}} {1 {measure: ss_025C_0v50/chain transient 1 ag_xor2_1_fanout_count3: delay2 is '', not a finite number (a failed meas)}}}

test waveform-4.4 {nan, inf, -inf and a word in a field fail, naming copy and field} -body {
    lmap value {nan inf -inf 1e400 x} {
        lindex [chain_run $benches set [list [list CHAIN 1 ag_inv_1_count3 r50 $value]]] 1
    }
} -result {{measure: ss_025C_0v50/chain transient 1 ag_inv_1_count3: r50 is 'nan', not a finite number (a failed meas)} {measure: ss_025C_0v50/chain transient 1 ag_inv_1_count3: r50 is 'inf', not a finite number (a failed meas)} {measure: ss_025C_0v50/chain transient 1 ag_inv_1_count3: r50 is '-inf', not a finite number (a failed meas)} {measure: ss_025C_0v50/chain transient 1 ag_inv_1_count3: r50 is '1e400', not a finite number (a failed meas)} {measure: ss_025C_0v50/chain transient 1 ag_inv_1_count3: r50 is 'x', not a finite number (a failed meas)}}

test waveform-4.5 {a missing line, a repeated line, no line at all and a line of no copy of the deck fail} -body {
    chain_run $benches
    set line [intact_line ag_inv_1_count3]
    list [chain_run $benches drop {{CHAIN * ag_nand2_1_count4}}] \
         [chain_run $benches extra [list $line]] \
         [chain_run $benches drop {{CHAIN * *}}] \
         [replaced [string map {ag_inv_1_count3 ag_inv_1_count5} $line]]
} -match glob -result {{1 {waveform: ss_025C_0v50/chain: 11 CHAIN lines in */chain.log, not one a copy and transient}} {1 {waveform: ss_025C_0v50/chain: 13 CHAIN lines in */chain.log, not one a copy and transient}} {1 {waveform: ss_025C_0v50/chain: 0 CHAIN lines in */chain.log, not one a copy and transient}} {1 {waveform: ss_025C_0v50/chain transient 1 ag_inv_1_count5 is no copy of the deck}}}

# Point the study at a folder whose lib/ holds TEXT as the corner's
# Liberty; run grid there
proc grid_of {text} {
    global corner
    set root [agtest::tmpdir root]
    file mkdir [file join $root lib]
    if {$text ne ""} {
        set f [open [file join $root lib ag_$corner.lib] w]
        puts -nonewline $f $text
        close $f
    }
    set saved $waveform::root
    set waveform::root $root
    set code [catch {waveform::grid $corner} r]
    set waveform::root $saved
    return [list $code $r]
}

test waveform-4.6 {grid takes the third slew and its FO4 from the committed Liberty; one without load 0.0124 pF, without a template or missing fails} -body {
    set lib [libread::read [agtest::path lib ag_$corner.lib]]
    set template [lindex [libread::groups $lib lu_table_template delay_template] 0]
    set third [lindex [libread::index $lib $template 1] 2]
    set f [open [agtest::path lib ag_$corner.lib] r]
    set text [read $f]
    close $f
    list [expr {[dict get $grid slew] == $third * 1e-9}] \
         [expr {abs([dict get $grid fo4] * 0.6 / [dict get $grid slew] - 1) < 1e-12}] [dict get $grid j] \
         [grid_of [string map {0.0124 0.0125} $text]] \
         [grid_of [string map {delay_template delay_table} $text]] \
         [lindex [grid_of ""] 0]
} -match glob -result {1 1 3 {1 {waveform: lib/ag_ss_025C_0v50.lib has no load 0.0124 in '*0.0125*'}} {1 {waveform: lib/ag_ss_025C_0v50.lib has no delay_template}} 1}

# --- the limits -------------------------------------------------------------

puts "waveform: each limit just inside and just outside"

# A bench of ag_xor2_1's pin B when A is low, which follows B
set positive [dict create ag_xor2_1 [dict create cell ag_xor2_1 pin B when !A sense positive_unate side {A 0} \
    rise 300 fall 290 output capacitor]]
set positive_arcs [dict create ag_xor2_1 [dict create rise 300 fall 290 sense positive_unate]]

test waveform-5.1 {a level 4.9% of the swing off its rail passes and 5.1% fails, each level, either sense} -body {
    set out {}
    foreach {bench settings} [list $benches {} $positive [list arcs $positive_arcs]] {
        set copy [expr {[dict exists $bench ag_inv_1] ? "ag_inv_1_count4" : "ag_xor2_1_count3"}]
        set sense [dict get [dict get $bench [lindex [dict keys $bench] 0]] sense]
        set high [expr {$sense eq "positive_unate"}]
        foreach {level rail} [list in1 1 in2 0 out1 $high out2 [expr {!$high}]] {
            set results {}
            foreach off {0.049 0.051} {
                set v [expr {$rail ? (1 - $off) * $vdd : $off * $vdd}]
                lassign [chain_run $bench {*}$settings set [list [list CHAIN 1 $copy $level $v]]] code r
                lappend results $code
                if {$code} { lappend results [regexp "$copy: $level is $v V at the end of its window, not settled at $rail\$" $r] }
            }
            lappend out "$sense $level $results"
        }
    }
    set out
} -result {{negative_unate in1 0 1 1} {negative_unate in2 0 1 1} {negative_unate out1 0 1 1} {negative_unate out2 0 1 1} {positive_unate in1 0 1 1} {positive_unate in2 0 1 1} {positive_unate out1 0 1 1} {positive_unate out2 0 1 1}}

test waveform-5.2 {counts whose means reach just past the target either way pass; just short of it fail} -body {
    lmap means {{3 0.999 4 1.06} {3 1.001 4 1.06} {3 0.94 4 1.001} {3 0.94 4 0.999}} {
        lassign [chain_run $benches means $means] code r
        if {$code} { regexp {which do not bracket the target} $r r }
        list $code $r
    }
} -match glob -result {{0 *} {1 {which do not bracket the target}} {0 *} {1 {which do not bracket the target}}}

# Run the study's main procedure at CORNERS with the stand-in's settings
# ARGS; {exit-code last-line}, the log in study_log and the file it
# writes to in study_output
proc study_at {corners args} {
    set s [settings {*}$args]
    set ::study_output [dict get $s output]
    lassign [agtest::run [info nameofexecutable] [case offline.tcl] $s {*}$corners] code log
    regsub {\nchild process exited abnormally$} $log {} log
    set ::study_log $log
    return [list $code [lindex [split [string trim $log] \n] end]]
}

# The study at the corner alone
proc study {args} {
    study_at [list $::corner] {*}$args
}

test waveform-5.3 {a driven edge 0.99% off the transition it was given passes and 1.01% fails, either sign, each stand-in} -body {
    set out {}
    foreach {label edge factor} {trim fall 1.0099 trim fall 1.0101 chain rise 0.9901 chain rise 0.9899
                                 ramp fall 1.0099 ramp fall 1.0101} {
        lassign [study stretch [list [list $label $edge] $factor]] code last
        lappend out [list $label $edge $factor $code [regexp "the $label $edge lasts \\S+ s, not \\S+ s$" $last]]
    }
    set out
} -result {{trim fall 1.0099 0 0} {trim fall 1.0101 1 1} {chain rise 0.9901 0 0} {chain rise 0.9899 1 1} {ramp fall 1.0099 0 0} {ramp fall 1.0101 1 1}}

# --- the whole study offline ------------------------------------------------

puts "waveform: the study's main procedure offline at $corner"

test waveform-6.1 {the study prints the stand-in's hand delays and errors, the mean of its two shapes and the count nearest the target} -body {
    lassign [study] code last
    set log $::study_log
    set errors [regexp -all -line {\| -20\.0 \| -12\.0 \| -3\.0 \|$} $log]
    set taken [regexp -all {3 taken: rise 124\.6 ns, fall 74\.8 ns} $log]
    # Hand: the real delay of a falling output is the Liberty's cell_fall times 1.05
    set real [format %.1f [expr {[dict get $::arcs ag_inv_1 fall] * 1.05}]]
    set row [expr {[string first "| ag_inv_1 | 12.4 fF | A rise, Y fall | 124.6 | $real |" $log] >= 0}]
    # Hand: the mean of the stand-in's rise and fall shapes at each point
    set both {[[0.000, 0], [0.335, 0.1], [0.570, 0.2], [1.060, 0.5], [1.570, 0.8], [1.845, 0.9], [2.440, 1]]}
    list $code $errors $taken $row [expr {[string first "both waveform = $both" $log] >= 0}] \
         [expr {[string first {both differs from the trim shape by 0.291 at most} $log] >= 0}] \
         [expr {[string first {| 12.4 fF | 20.0% | 20.0% | 12.0% | 12.0% | 3.0% | 3.0% |} $log] >= 0}] \
         [regexp -all -line {^waveform: ss_025C_0v50/(chain|drive): stand-in, no ngspice$} $log] $last
} -result {0 12 6 1 1 1 1 2 {waveform: done, 0.0 s CPU in ngspice}}

test waveform-6.2 {the trim shape's transient missing from every drive bench, or a drive delay's failed meas, fails, naming the transient} -body {
    list [study drop {{DRIVE trim *}}] [study set {{DRIVE chain ag_nand2_1_fanout delay2 {}}}]
} -result {{1 {waveform: no trim transient of ag_inv_1}} {1 {measure: ss_025C_0v50/drive transient chain ag_nand2_1_fanout: delay2 is '', not a finite number (a failed meas)}}}

# A real delay of zero or below must stop the study, never give an error
# of +inf or of the wrong sign
proc real_delay_refused {} {
    set intact [study]
    set zero [study set {{CHAIN 1 ag_inv_1_count3 delay1 0}}]
    set negative [study set {{CHAIN 1 ag_inv_1_count3 delay1 -2e-8}}]
    return [list [lindex $intact 0] [lindex $zero 0] [lindex $negative 0]]
}
test waveform-6.3 {a real delay of zero or below fails where the intact run passes, never giving an error of infinite or wrong sign} -body {
    real_delay_refused
} -result {0 1 1}

# --- the study's output -----------------------------------------------------

puts "waveform: the study's output, written into temporary copies of char/waveform.txt"

# The stand-in's fitted shape by hand: the mean of its rise and fall
# shapes at each point
set hand_shape {0.000 0 0.335 0.1 0.570 0.2 1.060 0.5 1.570 0.8 1.845 0.9 2.440 1}

# Whether two shapes hold the same numbers
proc same {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b { if {$x != $y} { return 0 } }
    return 1
}

# Write POINTS with write_shape into a fresh copy of char/waveform.txt;
# {code message unchanged beside}: whether the copy still holds the
# committed text and whether a file beside it was left
proc write_copy {points {header {title}}} {
    set path [output_copy]
    set code [catch {waveform::write_shape $points $path $header} message]
    list $code $message [expr {[slurp $path] eq [slurp [agtest::path char waveform.txt]]}] [file exists $path.new]
}

test waveform-7.1 {the study writes its fitted shape, which reads back equal to it, under a header naming generator and run, and prints the [models] line} -body {
    lassign [study] code last
    set text [slurp $::study_output]
    set head [lrange [split $text \n] 0 1]
    set toml [waveform::toml $::hand_shape]
    list $code [same [concat {*}[deck::read_waveform $::study_output]] $::hand_shape] \
         [string match {# Generated by studies/waveform/waveform.tcl; do not edit*} [lindex $head 0]] \
         [string match {# Run: studies/waveform/waveform.tcl, shape fitted at ss_025C_0v50*} [lindex $head 1]] \
         [expr {[string first "for signoff/ag.toml \[models\]: waveform = $toml" $::study_log] >= 0}] \
         [file exists $::study_output.new]
} -result {0 1 1 1 1 0}

test waveform-7.2 {write_shape writes a header and one time and share a line, which deck::read_waveform reads back as the shape} -body {
    set path [output_copy]
    waveform::write_shape $waveform::trim_shape $path {{Shape of a test} {second line}}
    list [slurp $path] [same [concat {*}[deck::read_waveform $path]] $waveform::trim_shape] [file exists $path.new]
} -result {{# Shape of a test
# second line
0 0
0.324 0.1
0.558 0.2
1.053 0.5
1.558 0.8
1.760 0.9
2.149 1
} 1 0}

test waveform-7.3 {a study that fails in its chain, in its drive benches or at its second corner leaves the old file whole and nothing beside it} -body {
    set out {}
    foreach {corners fault} [list $corner {set {{CHAIN 1 ag_inv_1_count3 delay1 0}}} \
                                  $corner {stretch {{trim fall} 1.0101}} \
                                  [list $corner tt_025C_0v50] {}] {
        lassign [study_at $corners {*}$fault] code last
        lappend out [list $code [regexp {^waveform: } $last] \
            [expr {[slurp $::study_output] eq [slurp [agtest::path char waveform.txt]]}] [file exists $::study_output.new]]
    }
    # Hand: the stand-in's edges are sized for ss, so they miss the tt target
    lappend out [regexp {at tt_025C_0v50: .* which do not bracket the target} $last]
} -result {{1 1 1 0} {1 1 1 0} {1 1 1 0} 1}

test waveform-7.4 {a shape that does not rise, starts off (0, 0), ends off 1 or is garbled is refused before writing; one that just rises is written} -body {
    set out {}
    foreach points {
        {0 0 0.5 0.2 0.501 0.5 1 1}
        {0 0 0.5 0.2 0.5 0.5 1 1}
        {0 0 0.5 0.2 0.499 0.5 1 1}
        {0 0 0.5 0.2 0.6 0.2 1 1}
        {0 0 0.5 0.2 0.6 0.199 1 1}
        {0.001 0 0.5 0.2 1 1}
        {0 0.001 0.5 0.2 1 1}
        {0 0 0.5 0.2 1 0.999}
        {0 0 0.5 0.2 1 1.001}
        {0 0 x 0.2 1 1}
        {0 0 nan 0.2 1 1}
        {0 0 1}
        {0 0}
    } {
        lassign [write_copy $points] code message unchanged beside
        lappend out [list $code [regsub {^waveform: the shape '[^']*' } $message {}] $unchanged $beside]
    }
    join $out \n
} -result {0 {} 0 0
1 {does not rise from (0.5, 0.2) to (0.5, 0.5)} 1 0
1 {does not rise from (0.5, 0.2) to (0.499, 0.5)} 1 0
1 {does not rise from (0.5, 0.2) to (0.6, 0.2)} 1 0
1 {does not rise from (0.5, 0.2) to (0.6, 0.199)} 1 0
1 {starts at (0.001, 0), not (0, 0)} 1 0
1 {starts at (0, 0.001), not (0, 0)} 1 0
1 {ends at share 0.999, not 1} 1 0
1 {ends at share 1.001, not 1} 1 0
1 {holds 'x', not a number} 1 0
1 {holds 'nan', not a number} 1 0
1 {is not two or more {time share} points} 1 0
1 {is not two or more {time share} points} 1 0}

test waveform-7.5 {the study refuses a fitted shape that does not rise, and leaves the old file whole} -body {
    lassign [study set {{CHAIN 1 * r10 1e-09} {CHAIN 1 * f10 1e-06}}] code last
    list $code $last [expr {[slurp $::study_output] eq [slurp [agtest::path char waveform.txt]]}] [file exists $::study_output.new]
} -match glob -result {1 {waveform: the shape '0.000 0.0 0.000 0.1 *' does not rise from (0.000, 0.0) to (0.000, 0.1)} 1 0}

# write_shape with deck::read_waveform giving the shape with its last
# time moved by SHIFT
proc read_shifted {shift points} {
    rename ::deck::read_waveform ::deck::read_waveform_intact
    proc ::deck::read_waveform {path} [format {
        set out [::deck::read_waveform_intact $path]
        lset out end 0 [expr {[lindex $out end 0] + %s}]
        return $out
    } $shift]
    set code [catch {write_copy $points} r]
    rename ::deck::read_waveform {}
    rename ::deck::read_waveform_intact ::deck::read_waveform
    if {$code} { error $r }
    return $r
}

test waveform-7.6 {a file that reads back off the shape, or does not read, is not renamed over the old file} -body {
    set out [list [read_shifted 0 $waveform::trim_shape] [read_shifted 0.001 $waveform::trim_shape]]
    # A header line that holds a line break puts a garbled line in the file
    lappend out [write_copy $waveform::trim_shape [list "title\ngarbled line"]]
    lmap r $out { lreplace $r 1 1 [regsub -all {/\S*/} [lindex $r 1] {.../}] }
} -result {{0 {} 0 0} {1 {waveform: .../waveform.txt not written: .../waveform.txt.new reads back as '0 0 0.324 0.1 0.558 0.2 1.053 0.5 1.558 0.8 1.760 0.9 2.15 1', not '0 0 0.324 0.1 0.558 0.2 1.053 0.5 1.558 0.8 1.760 0.9 2.149 1'} 1 0} {1 {waveform: .../waveform.txt not written: deck: .../waveform.txt.new:2: 'garbled line' is not a time and a share} 1 0}}

test waveform-7.7 {a run that starts at another corner than the fit's leaves the old file whole} -body {
    set tt [waveform::grid tt_025C_0v50]
    lassign [study_at tt_025C_0v50 slew [dict get $tt slew]] code last
    list $code [lindex [split [string trim $::study_log] \n] end-1] \
         [expr {[slurp $::study_output] eq [slurp [agtest::path char waveform.txt]]}] [file exists $::study_output.new]
} -match glob -result {0 {waveform: */waveform.txt left as it was: its shape is fitted at ss_025C_0v50} 1 0}

agtest::finish
