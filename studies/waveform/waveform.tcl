# Input waveform study

# Compare each cell's delay when a real ag_inv_1 edge drives its slowest
# input with the delay under the characteriser's straight ramp of the same
# 20%-80% transition, and under a piecewise-linear shape fitted to the real
# edges.  Run from the repository root after `make cells extract`:
#
#   tclsh studies/waveform/waveform.tcl ?CORNER ...?
#
# Corners default to ss_025C_0v50 and tt_025C_0v50; the shape is fitted at
# the first corner and used at every corner.  Work goes in build/waveform/.
# The slowest arc, the slew and the load grid are read from the committed
# Liberty of each corner.

source [file join [file dirname [info script]] .. .. char run.tcl]
source [file join $deck::root char libread.tcl]

namespace eval waveform {
    variable root $deck::root
    variable build [file join $root build waveform]
    variable load 0.0124
    # Slew index (1-based) of the driving edge's target: the table's third
    variable slew_point 3
    # Shares of the swing whose crossing times are measured on every edge
    variable shares {0.01 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50
                     0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 0.99}
    # Shares the fitted shape has a point at; its first and last points
    # stand at 0 and 1 but are timed where the edge crosses 1% and 99%,
    # since a real edge only reaches its rail asymptotically
    variable knots {0.01 0.10 0.20 0.50 0.80 0.90 0.99}
    # Trim capacitances of the first two driver runs, F; the third is
    # interpolated from them to the target transition
    variable trims {0 10e-15}
    # Time step: the target transition over this
    variable divisor 50
    # Window after each edge, in FO4 delays of the corner
    variable window_fo4 16
    # Share of the swing within which a node counts as settled
    variable settled 0.05
    variable cpu 0.0

    proc g {x} { return [format %.6g $x] }

    # Key of a share's crossing on an edge: r20 for 20% of a rise
    proc key {edge share} {
        return [format %s%02d [string index $edge 0] [expr {round($share * 100)}]]
    }

    # Corner figures from its committed Liberty: slew, FO4 and load column
    proc grid {corner} {
        variable root
        variable load
        variable slew_point
        set lib [libread::read [file join $root lib ag_$corner.lib]]
        set template [lindex [libread::groups $lib lu_table_template delay_template] 0]
        if {$template eq ""} { error "waveform: lib/ag_$corner.lib has no delay_template" }
        set slews [libread::index $lib $template 1]
        set loads [libread::index $lib $template 2]
        set j [lsearch -exact -real $loads $load]
        if {$j < 0} { error "waveform: lib/ag_$corner.lib has no load $load in '$loads'" }
        set i [expr {$slew_point - 1}]
        set slew [lindex $slews $i]
        set fo4 [expr {$slew / [lindex $deck::slew_factors $i]}]
        return [dict create lib $lib slew [expr {$slew * 1e-9}] fo4 [expr {$fo4 * 1e-9}] i $slew_point j [expr {$j + 1}]]
    }

    # The cell's slowest arc at the grid point: the timing group with the
    # greatest mean of rise and fall delay, with its side state
    proc slowest {cell grid} {
        set lib [dict get $grid lib]
        set best ""
        foreach t [libread::timings $lib $cell] {
            set rise [libread::value $lib [dict get $t tables cell_rise] [dict get $grid i] [dict get $grid j]]
            set fall [libread::value $lib [dict get $t tables cell_fall] [dict get $grid i] [dict get $grid j]]
            if {$best eq "" || $rise + $fall > [dict get $best rise] + [dict get $best fall]} {
                set best [dict create pin [dict get $t related_pin] when [dict get $t when] rise $rise fall $fall]
            }
        }
        if {$best eq ""} { error "waveform: $cell has no timing group in [dict get $lib file]" }
        foreach arc [cells::arcs $cell] {
            if {[dict get $arc pin] ne [dict get $best pin] || [dict get $arc when] ne [dict get $best when]} { continue }
            if {[llength [dict get $arc sides]] != 1} {
                error "waveform: $cell pin [dict get $best pin] stands for [llength [dict get $arc sides]] side states; the study takes one"
            }
            return [dict merge $best [dict create sense [dict get $arc sense] side [lindex [dict get $arc sides] 0]]]
        }
        error "waveform: $cell has no arc of pin [dict get $best pin] when '[dict get $best when]'"
    }

    # Deck head: models, every netlist, supplies, and each cell under
    # test with its side inputs held and its load; a cell's nodes are its
    # pins, prefixed with its name
    proc head {title corner arcs} {
        variable load
        set c [deck::corner $corner [file join $deck::root signoff ag.limits.toml]]
        set vdd [dict get $c vdd]
        set extracted [file join $deck::root build extracted]
        set s [deck::head $title $c [deck::models sky130A] [deck::netlist ag_inv_1 $extracted]]
        dict for {cell arc} $arcs {
            if {$cell ne "ag_inv_1"} { append s ".include \"[deck::netlist $cell $extracted]\"\n" }
        }
        dict for {cell arc} $arcs {
            set ports {}
            foreach p [cells::ports $cell] {
                lappend ports [expr {$p in $cells::supplies ? [string tolower $p] : [node $cell $p]}]
            }
            append s "x$cell [join $ports] $cell\n"
            dict for {p v} [dict get $arc side] {
                append s "v[node $cell $p] [node $cell $p] 0 [expr {$v * $vdd}]\n"
            }
            append s "cload_$cell [node $cell [lindex [cells::get $cell outputs] 0]] 0 [g [expr {$load * 1e-12}]]\n"
        }
        return $s
    }

    proc node {cell pin} { return ${cell}_[string tolower $pin] }

    # Keys of every figure a transient gives a cell
    proc keys {} {
        variable shares
        set keys {}
        foreach share $shares { lappend keys [key rise $share] [key fall $share] }
        return [concat $keys delay1 delay2 in1 in2 out1 out2]
    }

    # Measurements of one cell in one transient: the input's crossings,
    # the delays of both edges and the levels at the end of each window,
    # as one echo line of KIND
    proc measures {kind label cell index arc vdd t2 end} {
        set prefix c$index
        set pin [node $cell [dict get $arc pin]]
        set o [node $cell [lindex [cells::get $cell outputs] 0]]
        set positive [expr {[dict get $arc sense] eq "positive_unate"}]
        set first [expr {$positive ? "RISE" : "FALL"}]
        set second [expr {$positive ? "FALL" : "RISE"}]
        set half [expr {$vdd / 2.0}]
        foreach share $waveform::shares {
            append s "meas tran ${prefix}_[key rise $share] WHEN v($pin)=[g [expr {$share * $vdd}]] RISE=1\n"
            append s "meas tran ${prefix}_[key fall $share] WHEN v($pin)=[g [expr {(1 - $share) * $vdd}]] FALL=1\n"
        }
        append s "meas tran ${prefix}_delay1 TRIG v($pin) VAL=$half RISE=1 TARG v($o) VAL=$half $first=1\n"
        append s "meas tran ${prefix}_delay2 TRIG v($pin) VAL=$half FALL=1 TARG v($o) VAL=$half $second=1\n"
        append s "meas tran ${prefix}_in1 FIND v($pin) AT=[g [expr {$t2 * 0.999}]]\n"
        append s "meas tran ${prefix}_in2 FIND v($pin) AT=[g [expr {$end * 0.999}]]\n"
        append s "meas tran ${prefix}_out1 FIND v($o) AT=[g [expr {$t2 * 0.999}]]\n"
        append s "meas tran ${prefix}_out2 FIND v($o) AT=[g [expr {$end * 0.999}]]\n"
        set words [list $kind label $label cell $cell]
        foreach k [keys] { lappend words $k \$&${prefix}_$k }
        append s "echo \"[join $words]\"\n"
        return $s
    }

    # Times of one transient: first edge, second edge, end, step
    proc times {grid length1 length2} {
        variable window_fo4
        variable divisor
        set window [expr {$window_fo4 * [dict get $grid fo4]}]
        set t1 [expr {0.1 * [dict get $grid fo4]}]
        set t2 [expr {$t1 + $length1 + $window}]
        set end [expr {$t2 + $length2 + $window}]
        return [list $t1 $t2 $end [expr {[dict get $grid slew] / $divisor}]]
    }

    # Real edge deck: for each cell, a ramp into a shaping ag_inv_1 with a
    # fanout-4 load, into the driving ag_inv_1, whose load is the cell's
    # pin and a trim capacitor; one transient a run, a run a dict of each
    # cell's trim
    proc edge_deck {corner grid arcs runs} {
        set vdd [dict get [deck::corner $corner [file join $deck::root signoff ag.limits.toml]] vdd]
        set ramp [expr {[dict get $grid slew] / 0.6}]
        # Allow both inverters' delays in each window
        set length [expr {$ramp + 4 * [dict get $grid fo4]}]
        lassign [times $grid $length $length] t1 t2 end step
        set s [head "[dict keys $arcs] at $corner driven by ag_inv_1" $corner $arcs]
        append s "vsource source 0 pwl(0 0 [g $t1] 0 [g [expr {$t1 + $ramp}]] $vdd [g $t2] $vdd [g [expr {$t2 + $ramp}]] 0)\n"
        dict for {cell arc} $arcs {
            append s "xshape_$cell source vgnd vnb vpb vpwr ${cell}_shaped ag_inv_1\n"
            for {set k 1} {$k <= 3} {incr k} {
                append s "xshape_load${k}_$cell ${cell}_shaped vgnd vnb vpb vpwr ${cell}_shape_out$k ag_inv_1\n"
            }
            append s "xdrive_$cell ${cell}_shaped vgnd vnb vpb vpwr [node $cell [dict get $arc pin]] ag_inv_1\n"
            append s "ctrim_$cell [node $cell [dict get $arc pin]] 0 1f\n"
        }
        append s ".control\n"
        set label 0
        foreach run $runs {
            incr label
            dict for {cell cap} $run { append s "alter ctrim_$cell = [g $cap]\n" }
            append s "tran [g $step] [g $end] 0 [g $step]\n"
            set index 0
            dict for {cell arc} $arcs {
                append s [measures EDGE $label $cell [incr index] $arc $vdd $t2 $end]
            }
            append s "destroy all\n"
        }
        append s "rusage all\n.endc\n.end\n"
        return $s
    }

    # Driven deck: each cell's pin from a voltage source, one transient a
    # wave; a wave is {label WAVES}, WAVES a dict of each cell's {RISE
    # FALL}, each a list of {time share} from the edge's start
    proc drive_deck {corner grid arcs waves} {
        set vdd [dict get [deck::corner $corner [file join $deck::root signoff ag.limits.toml]] vdd]
        set s [head "[dict keys $arcs] at $corner driven by a source" $corner $arcs]
        dict for {cell arc} $arcs {
            set pin [node $cell [dict get $arc pin]]
            append s "v$pin $pin 0 pwl(0 0 1 0)\n"
        }
        append s ".control\n"
        foreach wave $waves {
            lassign $wave label by_cell
            # Size one window for every cell by its longest edges
            set length1 0
            set length2 0
            dict for {cell edges} $by_cell {
                lassign $edges rise fall
                set length1 [expr {max($length1, [lindex $rise end-1])}]
                set length2 [expr {max($length2, [lindex $fall end-1])}]
            }
            lassign [times $grid $length1 $length2] t1 t2 end step
            dict for {cell edges} $by_cell {
                lassign $edges rise fall
                set points [list 0 0]
                foreach {t share} $rise { lappend points [g [expr {$t1 + $t}]] [g [expr {$share * $vdd}]] }
                foreach {t share} $fall { lappend points [g [expr {$t2 + $t}]] [g [expr {(1 - $share) * $vdd}]] }
                lappend points [g [expr {$end * 2}]] 0
                append s "alter @v[node $cell [dict get $arcs $cell pin]]\[pwl\] = \[ [join $points] \]\n"
            }
            append s "tran [g $step] [g $end] 0 [g $step]\n"
            set index 0
            dict for {cell arc} $arcs {
                append s [measures DRIVE $label $cell [incr index] $arc $vdd $t2 $end]
            }
            append s "destroy all\n"
        }
        append s "rusage all\n.endc\n.end\n"
        return $s
    }

    # Write and run a deck in its own folder; return the lines of KIND as
    # dicts, every field a finite number and every node settled at its
    # rail by the end of each window
    proc simulate {name text kind arcs vdd} {
        variable build
        variable settled
        variable cpu
        set folder [file join $build $name]
        file delete -force $folder
        file mkdir $folder
        set deckfile [file join $folder [file tail $name].sp]
        deck::write $deckfile $text
        set r [run::ngspice $deckfile]
        set cpu [expr {$cpu + [dict get $r cpu]}]
        puts [format "waveform: %-28s %6s s CPU, %6s time points" $name [dict get $r cpu] [dict get $r points]]
        set measure::fields($kind) [concat label cell [keys]]
        set f [open [dict get $r log] r]
        set text [read $f]
        close $f
        set out {}
        foreach line [split $text \n] {
            if {[lindex [split [string trim $line]] 0] ne $kind} { continue }
            set d [measure::fields_of $kind $line $name]
            set cell [dict get $d cell]
            set where "$name transient [dict get $d label] $cell"
            foreach key [keys] { dict set d $key [measure::number $d $key $where] }
            # Check the rails: the input rises first, the output follows in the arc's sense
            set positive [expr {[dict get $arcs $cell sense] eq "positive_unate"}]
            foreach {level rail} [list in1 1 in2 0 out1 $positive out2 [expr {!$positive}]] {
                set v [dict get $d $level]
                if {abs($v - $rail * $vdd) > $settled * $vdd} {
                    error "waveform: $where: $level is $v V at the end of its window, not settled at $rail"
                }
            }
            lappend out $d
        }
        set want [expr {[llength [dict keys $arcs]] * [llength [lsort -unique [lmap d $out {dict get $d label}]]]}]
        if {![llength $out] || [llength $out] != $want} {
            error "waveform: $name: [llength $out] $kind lines in [dict get $r log], not one a cell and transient"
        }
        return $out
    }

    # The line of one cell and transient label
    proc pick {lines cell label} {
        foreach d $lines {
            if {[dict get $d cell] eq $cell && [dict get $d label] eq $label} { return $d }
        }
        error "waveform: no $label transient of $cell"
    }

    # One edge of a transient: its 20%-80% transition, its normalised
    # shape (time from the 1% point over the transition, at each share)
    # and the delay it gave
    proc edge_of {d edge} {
        variable shares
        set t20 [dict get $d [key $edge 0.20]]
        set t80 [dict get $d [key $edge 0.80]]
        set start [dict get $d [key $edge 0.01]]
        set transition [expr {$t80 - $t20}]
        if {$transition <= 0} { error "waveform: a $edge edge with a 20%-80% transition of $transition s" }
        set shape {}
        foreach share $shares {
            lappend shape [expr {([dict get $d [key $edge $share]] - $start) / $transition}]
        }
        set delay [dict get $d [expr {$edge eq "rise" ? "delay1" : "delay2"}]]
        return [dict create transition $transition shape $shape delay $delay]
    }

    # Real edges of every cell: two runs at fixed trims, then one at the
    # trim interpolated to the target transition (the mean of rise and
    # fall); dict of each cell's trim, rise and fall
    proc real {corner grid arcs vdd} {
        variable trims
        set runs {}
        foreach cap $trims {
            lappend runs [dict map {cell arc} $arcs { set cap }]
        }
        set lines [simulate $corner/trim [edge_deck $corner $grid $arcs $runs] EDGE $arcs $vdd]
        set target [dict get $grid slew]
        set final [dict create]
        dict for {cell arc} $arcs {
            set means {}
            foreach label {1 2} {
                set d [pick $lines $cell $label]
                lappend means [expr {([dict get [edge_of $d rise] transition] + [dict get [edge_of $d fall] transition]) / 2}]
            }
            lassign $trims c0 c1
            lassign $means s0 s1
            set cap [expr {$c0 + ($target - $s0) * ($c1 - $c0) / ($s1 - $s0)}]
            if {$cap < 0} {
                error "waveform: $cell at $corner: the driver with no trim is slower ([g $s0] s) than the target [g $target] s"
            }
            dict set final $cell $cap
        }
        set lines [simulate $corner/edge [edge_deck $corner $grid $arcs [list $final]] EDGE $arcs $vdd]
        set out [dict create]
        dict for {cell cap} $final {
            set d [pick $lines $cell 1]
            dict set out $cell [dict create trim $cap rise [edge_of $d rise] fall [edge_of $d fall]]
        }
        return $out
    }

    # Fitted shape: the mean of the normalised real edges at each knot,
    # as {time share} points from 0 to 1
    proc fit {edges} {
        variable shares
        variable knots
        set points {}
        foreach knot $knots {
            set k [lsearch -exact -real $shares $knot]
            set sum 0.0
            foreach e $edges { set sum [expr {$sum + [lindex [dict get $e shape] $k]}] }
            set share [expr {$knot == [lindex $knots 0] ? 0.0 : ($knot == [lindex $knots end] ? 1.0 : $knot)}]
            lappend points [format %.3f [expr {$sum / [llength $edges]}]] $share
        }
        return $points
    }

    # Largest gap, in transitions, between any edge of a group and the
    # shape at the shape's points
    proc spread {edges points} {
        variable shares
        set worst 0.0
        foreach {t share} $points knot $waveform::knots {
            set k [lsearch -exact -real $shares $knot]
            foreach e $edges {
                set worst [expr {max($worst, abs([lindex [dict get $e shape] $k] - $t))}]
            }
        }
        return $worst
    }

    # Scale a shape's points to a transition, as {time share} from 0
    proc scaled {points transition} {
        set out {}
        foreach {t share} $points { lappend out [expr {$t * $transition}] $share }
        return $out
    }

    # A shape as [models] waveform writes it
    proc toml {points} {
        return "\[[join [lmap {t share} $points {format {[%s, %s]} $t [format %g $share]}] {, }]\]"
    }

    proc ramp {transition} {
        return [list 0 0 [expr {$transition / 0.6}] 1]
    }

    proc percent {x reference} { return [expr {100.0 * ($x - $reference) / $reference}] }

    # Liberty delay of an arc at transition T, linear between the slews
    proc liberty_delay {grid cell arc edge transition} {
        set lib [dict get $grid lib]
        foreach t [libread::timings $lib $cell] {
            if {[dict get $t related_pin] ne [dict get $arc pin] || [dict get $t when] ne [dict get $arc when]} { continue }
            set table [dict get $t tables cell_$edge]
            set slews [libread::index $lib $table 1]
            set j [dict get $grid j]
            set x [expr {$transition * 1e9}]
            for {set i 1} {$i < [llength $slews]} {incr i} {
                set a [lindex $slews [expr {$i - 1}]]
                set b [lindex $slews $i]
                if {$x >= $a && $x <= $b} {
                    set da [libread::value $lib $table $i $j]
                    set db [libread::value $lib $table [expr {$i + 1}] $j]
                    return [expr {($da + ($x - $a) * ($db - $da) / ($b - $a)) * 1e-9}]
                }
            }
            error "waveform: transition [g $x] ns lies outside the slews $slews"
        }
        error "waveform: no timing group of [dict get $arc pin] when '[dict get $arc when]'"
    }

    # Print the tables of delays and the errors against the real edge
    proc report {rows corners} {
        puts ""
        puts "| corner | cell | edge | transition ns | real ns | ramp ns | shape ns | ramp error % | shape error % |"
        puts "|---|---|---|---|---|---|---|---|---|"
        foreach row $rows {
            dict with row {
                puts [format "| %s | %s | %s | %.1f | %.1f | %.1f | %.1f | %+.1f | %+.1f |" $corner $cell $edge \
                    $transition $real $ramp $shape [waveform::percent $ramp $real] [waveform::percent $shape $real]]
            }
        }
        puts ""
        puts "A shape for each direction of the input edge (the rise shape on rising inputs, the fall shape on falling):"
        puts "| corner | cell | edge | real ns | split shape ns | split shape error % |"
        puts "|---|---|---|---|---|---|"
        foreach row $rows {
            dict with row {
                puts [format "| %s | %s | %s | %.1f | %.1f | %+.1f |" $corner $cell $edge $real $split [waveform::percent $split $real]]
            }
        }
        puts ""
        puts "Check of the ramp bench against the committed Liberty (ns):"
        puts "| corner | cell | edge | ramp at the edge's transition | Liberty, between slews | ramp at the table slew | Liberty at the table slew |"
        puts "|---|---|---|---|---|---|---|"
        foreach row $rows {
            dict with row {
                puts [format "| %s | %s | %s | %.1f | %.1f | %.1f | %.1f |" $corner $cell $edge $ramp $between $table $liberty]
            }
        }
        foreach corner $corners {
            set words {}
            foreach label {ramp shape split} {
                set errors {}
                foreach row $rows {
                    if {[dict get $row corner] eq $corner} {
                        lappend errors [expr {abs([waveform::percent [dict get $row $label] [dict get $row real]])}]
                    }
                }
                set mean [expr {[tcl::mathop::+ {*}$errors] / [llength $errors]}]
                lappend words [format "%s %.1f%% mean, %.1f%% worst" $label $mean [tcl::mathfunc::max {*}$errors]]
            }
            puts "waveform: $corner: |error| against the real edge: [join $words {; }]"
        }
    }
}

# Run the study
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set corners [expr {[llength $argv] ? $argv : {ss_025C_0v50 tt_025C_0v50}}]
        set cells {ag_inv_1 ag_nand2_1 ag_xor2_1}
        set limits [file join $deck::root signoff ag.limits.toml]
        set shape ""
        set rows {}
        foreach corner $corners {
            set vdd [dict get [deck::corner $corner $limits] vdd]
            set grid [waveform::grid $corner]
            puts "waveform: $corner: target transition [format %.1f [expr {[dict get $grid slew] * 1e9}]] ns, load $waveform::load pF"

            # Measure the real edges of every cell
            set arcs [dict create]
            foreach cell $cells { dict set arcs $cell [waveform::slowest $cell $grid] }
            set real [waveform::real $corner $grid $arcs $vdd]
            set edges {}
            dict for {cell r} $real {
                lappend edges [dict get $r rise] [dict get $r fall]
                puts [format "waveform: %s pin %s: trim %.2f fF, real edge rise %.1f ns, fall %.1f ns" \
                    $cell [dict get $arcs $cell pin] [expr {[dict get $r trim] * 1e15}] \
                    [expr {[dict get $r rise transition] * 1e9}] [expr {[dict get $r fall transition] * 1e9}]]
            }

            # Fit the shapes at the first corner: one for both edges, and one
            # for each direction; print this corner's own
            set rises [lmap {r f} $edges {set r}]
            set falls [lmap {r f} $edges {set f}]
            set own [dict create both [waveform::fit $edges] rise [waveform::fit $rises] fall [waveform::fit $falls]]
            if {$shape eq ""} { set shape $own }
            puts "waveform: $corner: mean real edges, time over the 20%-80% transition from the 1% point:"
            foreach {key group} [list both $edges rise $rises fall $falls] {
                puts [format "  %-4s waveform = %s  (cells differ by %.3f at most)" $key \
                    [waveform::toml [dict get $own $key]] [waveform::spread $group [dict get $own $key]]]
            }

            # Drive every cell with the ramp, the fitted shapes and the table's own ramp
            set waves {}
            foreach label {ramp shape split table} {
                set by_cell [dict create]
                dict for {cell r} $real {
                    set rise [dict get $r rise transition]
                    set fall [dict get $r fall transition]
                    switch -- $label {
                        ramp { dict set by_cell $cell [list [waveform::ramp $rise] [waveform::ramp $fall]] }
                        shape {
                            set both [dict get $shape both]
                            dict set by_cell $cell [list [waveform::scaled $both $rise] [waveform::scaled $both $fall]]
                        }
                        split {
                            dict set by_cell $cell [list [waveform::scaled [dict get $shape rise] $rise] \
                                [waveform::scaled [dict get $shape fall] $fall]]
                        }
                        table { dict set by_cell $cell [list [waveform::ramp [dict get $grid slew]] [waveform::ramp [dict get $grid slew]]] }
                    }
                }
                lappend waves [list $label $by_cell]
            }
            set lines [waveform::simulate $corner/drive [waveform::drive_deck $corner $grid $arcs $waves] DRIVE $arcs $vdd]
            dict for {cell r} $real {
                set arc [dict get $arcs $cell]
                # Check that each driven edge has the transition it was given
                foreach label {ramp shape split} {
                    foreach edge {rise fall} {
                        set got [dict get [waveform::edge_of [waveform::pick $lines $cell $label] $edge] transition]
                        set want [dict get $r $edge transition]
                        if {abs([waveform::percent $got $want]) > 1.0} {
                            error "waveform: $cell at $corner: the $label $edge lasts [waveform::g $got] s, not [waveform::g $want] s"
                        }
                    }
                }
                set positive [expr {[dict get $arc sense] eq "positive_unate"}]
                foreach edge {rise fall} {
                    set out [expr {($edge eq "rise") == $positive ? "rise" : "fall"}]
                    set real_delay [dict get $r $edge delay]
                    foreach label {ramp shape split table} {
                        set delay($label) [dict get [waveform::edge_of [waveform::pick $lines $cell $label] $edge] delay]
                    }
                    set liberty [dict get $arc $out]
                    # Compare the table's ramp with the committed Liberty at its grid point
                    if {abs([waveform::percent $delay(table) [expr {$liberty * 1e-9}]]) > 5.0} {
                        error "waveform: $cell at $corner: cell_$out at the grid point is [waveform::g $delay(table)] s here, $liberty ns in the Liberty"
                    }
                    lappend rows [dict create corner $corner cell $cell \
                        edge "[dict get $arc pin] $edge, [cells::get $cell outputs] $out" \
                        transition [expr {[dict get $r $edge transition] * 1e9}] real [expr {$real_delay * 1e9}] \
                        ramp [expr {$delay(ramp) * 1e9}] shape [expr {$delay(shape) * 1e9}] \
                        split [expr {$delay(split) * 1e9}] table [expr {$delay(table) * 1e9}] liberty $liberty \
                        between [expr {[waveform::liberty_delay $grid $cell $arc $out [dict get $r $edge transition]] * 1e9}]]
                }
            }
        }

        waveform::report $rows $corners
        puts "waveform: shapes fitted at [lindex $corners 0]:"
        dict for {key points} $shape { puts "  $key waveform = [waveform::toml $points]" }
        puts [format "waveform: done, %.1f s CPU in ngspice" $waveform::cpu]
    } message]} {
        puts stderr "waveform: $message"
        exit 1
    }
}
