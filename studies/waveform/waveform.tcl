# Input waveform study

source [file join [file dirname [info script]] .. .. char run.tcl]
source [file join $deck::root char libread.tcl]

namespace eval waveform {
    variable root $deck::root
    variable build [file join $root build waveform]
    # The study's output, the characteriser's input edge, and the corner
    # its shape is fitted at; a run that starts at another corner leaves it
    variable output [file join $root char waveform.txt]
    variable fit_corner ss_025C_0v50
    variable corners {ss_025C_0v50 tt_025C_0v50}
    # Output loads: the table's load, pF, and the same four ag_inv_1 inputs as gates
    variable load 0.0124
    variable fanout 4
    # Slew index (1-based) of the driving edge's target: the table's third
    variable slew_point 3
    # Shares of the swing whose crossing times are measured on every edge
    variable shares {0.01 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50
                     0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 0.99}
    # Shares the fitted shape has a point at; its first and last points
    # stand at 0 and 1 but are timed where the edge crosses 1% and 99%,
    # since a real edge only reaches its rail asymptotically
    variable knots {0.01 0.10 0.20 0.50 0.80 0.90 0.99}
    # Inputs of ag_inv_1 that load the driving inverter beside the cell's
    # pin; both counts run, and the one whose edge lands nearer the target
    # transition is taken.  Run two counts only: each copy of the chain
    # costs about 3 s of CPU at ss, and since the edge slows with every
    # load, two counts that bracket the target hold the nearest count
    variable counts {3 4}
    # Take the trim shape as fixed points: this study fitted it at
    # ss_025C_0v50 (commit 05f9e08) to edges of an ag_inv_1 loaded by the
    # cell's pin and a linear trim capacitor, a bench it no longer builds
    variable trim_shape {0 0 0.324 0.1 0.558 0.2 1.053 0.5 1.558 0.8 1.760 0.9 2.149 1}
    # Time step: the target transition over this
    variable divisor 50
    # Window after each edge, in FO4 delays of the corner
    variable window_fo4 16
    # Share of the swing within which a node counts as settled
    variable settled 0.05
    variable cpu 0.0

    # A figure to six significant digits, as decks and messages write it
    proc figure {x} { return [format %.6g $x] }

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
            return [dict merge $best [dict create cell $cell sense [dict get $arc sense] side [lindex [dict get $arc sides] 0]]]
        }
        error "waveform: $cell has no arc of pin [dict get $best pin] when '[dict get $best when]'"
    }

    # Benches of a corner: each cell's slowest arc with the table's load
    # (named as the cell) and with four ag_inv_1 inputs (the cell and
    # _fanout); dict of each bench's arc, cell and output load
    proc benches {cells grid} {
        set out [dict create]
        foreach cell $cells {
            set arc [slowest $cell $grid]
            dict set out $cell [dict merge $arc {output capacitor}]
            dict set out ${cell}_fanout [dict merge $arc {output gates}]
        }
        return $out
    }

    # Output load of a bench as the tables print it
    proc output_of {arc} {
        variable load
        variable fanout
        if {[dict get $arc output] eq "gates"} { return "$fanout ag_inv_1" }
        return "[figure [expr {$load * 1000}]] fF"
    }

    # Deck head: models, every netlist, supplies, and each copy of a cell
    # with its side inputs held and its output load; a copy's nodes are
    # its cell's pins, prefixed with the copy's name
    proc head {title corner copies} {
        variable load
        variable fanout
        set c [deck::corner $corner [file join $deck::root signoff ag.limits.toml]]
        set vdd [dict get $c vdd]
        set extracted [file join $deck::root build extracted]
        set s [deck::head $title $c [deck::models sky130A] [deck::netlist ag_inv_1 $extracted]]
        foreach cell [lsort -unique [lmap {name arc} $copies {dict get $arc cell}]] {
            if {$cell ne "ag_inv_1"} { append s ".include \"[deck::netlist $cell $extracted]\"\n" }
        }
        dict for {name arc} $copies {
            set cell [dict get $arc cell]
            set ports {}
            foreach p [cells::ports $cell] {
                lappend ports [expr {$p in $cells::supplies ? [string tolower $p] : [node $name $p]}]
            }
            append s "x$name [join $ports] $cell\n"
            dict for {p v} [dict get $arc side] {
                append s "v[node $name $p] [node $name $p] 0 [expr {$v * $vdd}]\n"
            }
            set o [node $name [lindex [cells::get $cell outputs] 0]]
            if {[dict get $arc output] eq "gates"} {
                for {set k 1} {$k <= $fanout} {incr k} {
                    append s "x${name}_load$k $o vgnd vnb vpb vpwr ${name}_load_out$k ag_inv_1\n"
                }
            } else {
                append s "cload_$name $o 0 [figure [expr {$load * 1e-12}]]\n"
            }
        }
        return $s
    }

    proc node {name pin} { return ${name}_[string tolower $pin] }

    # Keys of every figure a transient gives a copy
    proc keys {} {
        variable shares
        set keys {}
        foreach share $shares { lappend keys [key rise $share] [key fall $share] }
        return [concat $keys delay1 delay2 in1 in2 out1 out2]
    }

    # Measurements of one copy in one transient: the input's crossings,
    # the delays of both edges and the levels at the end of each window,
    # as one echo line of KIND
    proc measures {kind label name index arc vdd t2 end} {
        set prefix c$index
        set pin [node $name [dict get $arc pin]]
        set o [node $name [lindex [cells::get [dict get $arc cell] outputs] 0]]
        set positive [expr {[dict get $arc sense] eq "positive_unate"}]
        set first [expr {$positive ? "RISE" : "FALL"}]
        set second [expr {$positive ? "FALL" : "RISE"}]
        set half [expr {$vdd / 2.0}]
        foreach share $waveform::shares {
            append s "meas tran ${prefix}_[key rise $share] WHEN v($pin)=[figure [expr {$share * $vdd}]] RISE=1\n"
            append s "meas tran ${prefix}_[key fall $share] WHEN v($pin)=[figure [expr {(1 - $share) * $vdd}]] FALL=1\n"
        }
        append s "meas tran ${prefix}_delay1 TRIG v($pin) VAL=$half RISE=1 TARG v($o) VAL=$half $first=1\n"
        append s "meas tran ${prefix}_delay2 TRIG v($pin) VAL=$half FALL=1 TARG v($o) VAL=$half $second=1\n"
        append s "meas tran ${prefix}_in1 FIND v($pin) AT=[figure [expr {$t2 * 0.999}]]\n"
        append s "meas tran ${prefix}_in2 FIND v($pin) AT=[figure [expr {$end * 0.999}]]\n"
        append s "meas tran ${prefix}_out1 FIND v($o) AT=[figure [expr {$t2 * 0.999}]]\n"
        append s "meas tran ${prefix}_out2 FIND v($o) AT=[figure [expr {$end * 0.999}]]\n"
        set words [list $kind label $label cell $name]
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

    # Copies of every bench at every count, named BENCH_countN
    proc copies {benches} {
        variable counts
        set out [dict create]
        dict for {bench arc} $benches {
            foreach count $counts {
                dict set out ${bench}_count$count [dict merge $arc [dict create bench $bench count $count]]
            }
        }
        return $out
    }

    # Chain deck: for each copy, a ramp into a shaping ag_inv_1 with a
    # fanout-4 load, into the driving ag_inv_1, whose load is the cell's
    # pin and the copy's count of ag_inv_1 inputs; one transient
    proc chain_deck {corner grid copies} {
        set vdd [dict get [deck::corner $corner [file join $deck::root signoff ag.limits.toml]] vdd]
        set ramp [expr {[dict get $grid slew] / 0.6}]
        # Allow both inverters' delays in each window
        set length [expr {$ramp + 4 * [dict get $grid fo4]}]
        lassign [times $grid $length $length] t1 t2 end step
        set s [head "[dict size $copies] copies at $corner driven by a chain of ag_inv_1" $corner $copies]
        append s "vsource source 0 pwl(0 0 [figure $t1] 0 [figure [expr {$t1 + $ramp}]] $vdd [figure $t2] $vdd [figure [expr {$t2 + $ramp}]] 0)\n"
        dict for {name arc} $copies {
            set pin [node $name [dict get $arc pin]]
            append s "xshape_$name source vgnd vnb vpb vpwr ${name}_shaped ag_inv_1\n"
            for {set k 1} {$k <= 3} {incr k} {
                append s "xshape_load${k}_$name ${name}_shaped vgnd vnb vpb vpwr ${name}_shape_out$k ag_inv_1\n"
            }
            append s "xdrive_$name ${name}_shaped vgnd vnb vpb vpwr $pin ag_inv_1\n"
            for {set k 1} {$k <= [dict get $arc count]} {incr k} {
                append s "xdrive_load${k}_$name $pin vgnd vnb vpb vpwr ${name}_drive_out$k ag_inv_1\n"
            }
        }
        append s ".control\n"
        append s "tran [figure $step] [figure $end] 0 [figure $step]\n"
        set index 0
        dict for {name arc} $copies {
            append s [measures CHAIN 1 $name [incr index] $arc $vdd $t2 $end]
        }
        append s "rusage all\n.endc\n.end\n"
        return $s
    }

    # Driven deck: each bench's pin from a voltage source, one transient a
    # wave; a wave is {label WAVES}, WAVES a dict of each bench's {RISE
    # FALL}, each a list of {time share} from the edge's start
    proc drive_deck {corner grid benches waves} {
        set vdd [dict get [deck::corner $corner [file join $deck::root signoff ag.limits.toml]] vdd]
        set s [head "[dict keys $benches] at $corner driven by a source" $corner $benches]
        dict for {name arc} $benches {
            set pin [node $name [dict get $arc pin]]
            append s "v$pin $pin 0 pwl(0 0 1 0)\n"
        }
        append s ".control\n"
        foreach wave $waves {
            lassign $wave label by_bench
            # Size one window for every bench by its longest edges
            set length1 0
            set length2 0
            dict for {name edges} $by_bench {
                lassign $edges rise fall
                set length1 [expr {max($length1, [lindex $rise end-1])}]
                set length2 [expr {max($length2, [lindex $fall end-1])}]
            }
            lassign [times $grid $length1 $length2] t1 t2 end step
            dict for {name edges} $by_bench {
                lassign $edges rise fall
                set points [list 0 0]
                foreach {t share} $rise { lappend points [figure [expr {$t1 + $t}]] [figure [expr {$share * $vdd}]] }
                foreach {t share} $fall { lappend points [figure [expr {$t2 + $t}]] [figure [expr {(1 - $share) * $vdd}]] }
                lappend points [figure [expr {$end * 2}]] 0
                append s "alter @v[node $name [dict get $benches $name pin]]\[pwl\] = \[ [join $points] \]\n"
            }
            append s "tran [figure $step] [figure $end] 0 [figure $step]\n"
            set index 0
            dict for {name arc} $benches {
                append s [measures DRIVE $label $name [incr index] $arc $vdd $t2 $end]
            }
            append s "destroy all\n"
        }
        append s "rusage all\n.endc\n.end\n"
        return $s
    }

    # Print one ngspice session's CPU seconds and accepted time points
    proc session {name r} {
        puts [format "waveform: %-28s %6s s CPU, %6s time points" $name [dict get $r cpu] [dict get $r points]]
    }

    # Write and run a deck in its own folder; return the lines of KIND as
    # dicts, every field a finite number and every node settled at its
    # rail by the end of each window
    proc simulate {name text kind copies vdd} {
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
        session $name $r
        set measure::fields($kind) [concat label cell [keys]]
        set f [open [dict get $r log] r]
        set text [read $f]
        close $f
        set out {}
        foreach line [split $text \n] {
            if {[lindex [split [string trim $line]] 0] ne $kind} { continue }
            set d [measure::fields_of $kind $line $name]
            set copy [dict get $d cell]
            set where "$name transient [dict get $d label] $copy"
            if {![dict exists $copies $copy]} { error "waveform: $where is no copy of the deck" }
            foreach key [keys] { dict set d $key [measure::number $d $key $where] }
            # Check the rails: the input rises first, the output follows in the arc's sense
            set positive [expr {[dict get $copies $copy sense] eq "positive_unate"}]
            foreach {level rail} [list in1 1 in2 0 out1 $positive out2 [expr {!$positive}]] {
                set v [dict get $d $level]
                if {abs($v - $rail * $vdd) > $settled * $vdd} {
                    error "waveform: $where: $level is $v V at the end of its window, not settled at $rail"
                }
            }
            lappend out $d
        }
        set want [expr {[dict size $copies] * [llength [lsort -unique [lmap d $out {dict get $d label}]]]}]
        if {![llength $out] || [llength $out] != $want} {
            error "waveform: $name: [llength $out] $kind lines in [dict get $r log], not one a copy and transient"
        }
        return $out
    }

    # The line of one copy and transient label
    proc pick {lines copy label} {
        foreach d $lines {
            if {[dict get $d cell] eq $copy && [dict get $d label] eq $label} { return $d }
        }
        error "waveform: no $label transient of $copy"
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

    # Chain edges of every bench: every count in one transient, then the
    # count whose mean of rise and fall transition lies nearest the
    # target; dict of each bench's count, rise, fall and the mean
    # transition at every count
    proc chain {corner grid benches vdd} {
        variable counts
        set copies [copies $benches]
        set lines [simulate $corner/chain [chain_deck $corner $grid $copies] CHAIN $copies $vdd]
        set target [dict get $grid slew]
        set out [dict create]
        dict for {bench arc} $benches {
            set best ""
            set means {}
            foreach count $counts {
                set d [pick $lines ${bench}_count$count 1]
                set rise [edge_of $d rise]
                set fall [edge_of $d fall]
                set mean [expr {([dict get $rise transition] + [dict get $fall transition]) / 2}]
                lappend means $mean
                if {$best eq "" || abs($mean - $target) < abs([dict get $best mean] - $target)} {
                    set best [dict create count $count mean $mean rise $rise fall $fall]
                }
            }
            # Check that the counts bracket the target
            if {$target < [lindex $means 0] || $target > [lindex $means end]} {
                error "waveform: $bench at $corner: the driving edge lasts [lmap m $means {figure $m}] s with [join $counts ,] loads, which do not bracket the target [figure $target] s"
            }
            dict set out $bench [dict merge $best [dict create means $means]]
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

    # Largest gap, in transitions, between two shapes at the same shares
    proc gap {a b} {
        set worst 0.0
        foreach {ta sa} $a {tb sb} $b {
            if {$sa != $sb} { error "waveform: shapes with points at different shares: $sa and $sb" }
            set worst [expr {max($worst, abs($ta - $tb))}]
        }
        return $worst
    }

    # Time of a share of the swing along a shape of {time share} points
    proc share_time {points share} {
        foreach {ta sa} [lrange $points 0 end-2] {tb sb} [lrange $points 2 end] {
            if {$share >= $sa && $share <= $sb && $sb > $sa} {
                return [expr {$ta + ($tb - $ta) * ($share - $sa) / ($sb - $sa)}]
            }
        }
        error "waveform: the shape '$points' never reaches $share of the swing"
    }

    # Scale a shape's points so that its 20%-80% transition is TRANSITION,
    # as {time share} from 0
    proc scaled {points transition} {
        set unit [expr {$transition / ([share_time $points 0.8] - [share_time $points 0.2])}]
        set out {}
        foreach {t share} $points { lappend out [expr {$t * $unit}] $share }
        return $out
    }

    # The characteriser's input edge as {time share} points, as
    # char/deck.tcl read it from the study's last output
    proc characteriser {} {
        return [concat {*}$deck::waveform]
    }

    # A shape as [models] waveform writes it
    proc toml {points} {
        return "\[[join [lmap {t share} $points {format {[%s, %s]} $t [format %g $share]}] {, }]\]"
    }

    # Refuse a shape that does not run from (0, 0) to share 1 with its time
    # and its share rising at every point
    proc rising {points} {
        if {[llength $points] < 4 || [llength $points] % 2} {
            error "waveform: the shape '$points' is not two or more {time share} points"
        }
        foreach x $points {
            if {![deck::finite $x]} { error "waveform: the shape '$points' holds '$x', not a number" }
        }
        if {[lindex $points 0] != 0 || [lindex $points 1] != 0} {
            error "waveform: the shape '$points' starts at ([join [lrange $points 0 1] {, }]), not (0, 0)"
        }
        foreach {ta sa} [lrange $points 0 end-2] {tb sb} [lrange $points 2 end] {
            if {$tb <= $ta || $sb <= $sa} {
                error "waveform: the shape '$points' does not rise from ($ta, $sa) to ($tb, $sb)"
            }
        }
        if {[lindex $points end] != 1} {
            error "waveform: the shape '$points' ends at share [lindex $points end], not 1"
        }
    }

    # The work tree's commit, with a note where it has uncommitted
    # changes; empty where git can't tell
    proc commit {} {
        variable root
        if {[catch {exec git -C $root rev-parse --short HEAD} hash]} { return "" }
        if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} { return "" }
        return [expr {$changes eq "" ? $hash : "$hash with uncommitted changes"}]
    }

    # Header of the output: what made it and what it holds
    proc header {corner} {
        variable load
        set run "studies/waveform/waveform.tcl, shape fitted at $corner"
        set hash [commit]
        if {$hash ne ""} { append run ", commit $hash" }
        return [list \
            "Generated by studies/waveform/waveform.tcl; do not edit: run `make waveform`, then `make char update`" \
            "Run: $run" \
            "Input edge of the characteriser: the mean of the rising and falling edges of an ag_inv_1" \
            "in a chain of gates into each cell's slowest input, with the table's load of [figure [expr {$load * 1000}]] fF" \
            "time in 20%-80% transitions from the edge's 1% point, share of the swing"]
    }

    # Write a shape to PATH as char/deck.tcl reads it, under HEADER lines.
    # Write it beside PATH, read that back with deck::read_waveform and
    # only then rename it over PATH: a failure leaves the old file whole.
    proc write_shape {points path header} {
        rising $points
        set beside $path.new
        set f ""
        if {[catch {
            set f [open $beside w]
            foreach line $header { puts $f "# $line" }
            foreach {t share} $points { puts $f "$t [format %g $share]" }
            close $f
            set f ""
            set back [concat {*}[deck::read_waveform $beside]]
            if {[llength $back] != [llength $points]} {
                error "$beside reads back as '$back', not '$points'"
            }
            foreach x $back y $points {
                if {$x != $y} { error "$beside reads back as '$back', not '$points'" }
            }
            file rename -force $beside $path
        } message]} {
            if {$f ne ""} { catch {close $f} }
            file delete -force $beside
            error "waveform: $path not written: $message"
        }
    }

    # Error of X against a reference delay, which must be positive: at
    # 0.5 V a slow input can give a delay of zero or below
    proc percent {x reference} {
        if {!($reference > 0)} { error "waveform: a reference delay of $reference s is not positive" }
        return [expr {100.0 * ($x - $reference) / $reference}]
    }

    # Liberty delay of an arc at transition T, linear between the slews
    proc liberty_delay {grid arc edge transition} {
        set lib [dict get $grid lib]
        foreach t [libread::timings $lib [dict get $arc cell]] {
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
            error "waveform: transition [figure $x] ns lies outside the slews [lmap s $slews {figure $s}]"
        }
        error "waveform: no timing group of [dict get $arc pin] when '[dict get $arc when]'"
    }

    # Print the tables of delays and the errors against the real edge
    proc report {rows corners} {
        puts ""
        puts "| corner | cell | load | edge | transition ns | real ns | ramp ns | trim shape ns | chain shape ns | ramp error % | trim shape error % | chain shape error % |"
        puts "|---|---|---|---|---|---|---|---|---|---|---|---|"
        foreach row $rows {
            dict with row {
                puts [format "| %s | %s | %s | %s | %.1f | %.1f | %.1f | %.1f | %.1f | %+.1f | %+.1f | %+.1f |" \
                    $corner $cell $output $edge $transition $real $ramp $trim $chain \
                    [waveform::percent $ramp $real] [waveform::percent $trim $real] [waveform::percent $chain $real]]
            }
        }
        puts ""
        puts "The Liberty's delay at each real edge's transition, linear between its slews, against the real delay (ns):"
        puts "| corner | cell | load | edge | real | Liberty at the real edge's transition | Liberty error % |"
        puts "|---|---|---|---|---|---|---|"
        foreach row $rows {
            dict with row {
                puts [format "| %s | %s | %s | %s | %.1f | %.1f | %+.1f |" $corner $cell $output $edge \
                    $real $between [waveform::percent $between $real]]
            }
        }
        puts ""
        puts "| corner | load | ramp mean | ramp worst | trim shape mean | trim shape worst | chain shape mean | chain shape worst |"
        puts "|---|---|---|---|---|---|---|---|"
        foreach corner $corners {
            foreach output [lsort -unique [lmap row $rows {dict get $row output}]] {
                set words [list $corner $output]
                foreach label {ramp trim chain} {
                    set errors {}
                    foreach row $rows {
                        if {[dict get $row corner] eq $corner && [dict get $row output] eq $output} {
                            lappend errors [expr {abs([waveform::percent [dict get $row $label] [dict get $row real]])}]
                        }
                    }
                    lappend words [format %.1f%% [expr {[tcl::mathop::+ {*}$errors] / [llength $errors]}]] \
                        [format %.1f%% [tcl::mathfunc::max {*}$errors]]
                }
                puts "| [join $words { | }] |"
            }
        }
    }

    # Run the study at CORNERS and print its tables; then write the chain
    # shape, fitted at the first corner, to the output if that corner is
    # fit_corner
    proc main {corners} {
        variable output
        variable fit_corner
        variable counts
        set cells {ag_inv_1 ag_nand2_1 ag_xor2_1}
        set limits [file join $deck::root signoff ag.limits.toml]
        set shape ""
        set rows {}
        set characteriser [characteriser]
        puts "waveform: the characteriser's input edge: [toml $characteriser]"
        foreach corner $corners {
            set vdd [dict get [deck::corner $corner $limits] vdd]
            set grid [grid $corner]
            puts "waveform: $corner: target transition [format %.1f [expr {[dict get $grid slew] * 1e9}]] ns"

            # Measure the chain edges of every bench
            set benches [benches $cells $grid]
            set chain [chain $corner $grid $benches $vdd]
            dict for {bench r} $chain {
                set arc [dict get $benches $bench]
                puts [format "waveform: %s pin %s, load %s: mean edge %s ns with %s loads; %d taken: rise %.1f ns, fall %.1f ns" \
                    [dict get $arc cell] [dict get $arc pin] [output_of $arc] \
                    [join [lmap m [dict get $r means] {format %.1f [expr {$m * 1e9}]}] /] [join $counts /] \
                    [dict get $r count] [expr {[dict get $r rise transition] * 1e9}] [expr {[dict get $r fall transition] * 1e9}]]
            }

            # Fit the shapes to the benches with the table's load: one for
            # both edges, and one for each direction; keep the first corner's
            set edges {}
            set others {}
            dict for {bench r} $chain {
                if {[dict get $benches $bench output] eq "capacitor"} {
                    lappend edges [dict get $r rise] [dict get $r fall]
                } else {
                    lappend others [dict get $r rise] [dict get $r fall]
                }
            }
            set rises [lmap {r f} $edges {set r}]
            set falls [lmap {r f} $edges {set f}]
            set own [dict create both [fit $edges] rise [fit $rises] fall [fit $falls]]
            if {$shape eq ""} { set shape [dict get $own both] }
            puts "waveform: $corner: mean chain edges, time over the 20%-80% transition from the 1% point:"
            foreach {key group} [list both $edges rise $rises fall $falls] {
                puts [format "  %-4s waveform = %s  (its edges lie within %.3f of it)" $key \
                    [toml [dict get $own $key]] [spread $group [dict get $own $key]]]
            }
            puts [format "  edges into the cells loaded by gates lie within %.3f of their direction's shape" \
                [expr {max([spread [lmap {r f} $others {set r}] [dict get $own rise]], \
                           [spread [lmap {r f} $others {set f}] [dict get $own fall]])}]]
            puts [format "  both differs from the trim shape by %.3f at most" [gap [dict get $own both] $waveform::trim_shape]]
            if {[llength $characteriser] == [llength $shape]} {
                puts [format "  both differs from the characteriser's edge by %.3f at most" [gap [dict get $own both] $characteriser]]
            }

            # Drive every bench with the ramp and both shapes
            set waves {}
            set ramp {0 0 1 1}
            foreach label {ramp trim chain} {
                set by_bench [dict create]
                dict for {bench r} $chain {
                    set pair {}
                    foreach edge {rise fall} {
                        set transition [dict get $r $edge transition]
                        switch -- $label {
                            ramp { lappend pair [scaled $ramp $transition] }
                            trim { lappend pair [scaled $waveform::trim_shape $transition] }
                            chain { lappend pair [scaled $shape $transition] }
                        }
                    }
                    dict set by_bench $bench $pair
                }
                lappend waves [list $label $by_bench]
            }
            set lines [simulate $corner/drive [drive_deck $corner $grid $benches $waves] DRIVE $benches $vdd]
            dict for {bench r} $chain {
                set arc [dict get $benches $bench]
                set cell [dict get $arc cell]
                # Check that each driven edge has the transition it was given
                foreach label {ramp trim chain} {
                    foreach edge {rise fall} {
                        set got [dict get [edge_of [pick $lines $bench $label] $edge] transition]
                        set want [dict get $r $edge transition]
                        if {abs([percent $got $want]) > 1.0} {
                            error "waveform: $bench at $corner: the $label $edge lasts [figure $got] s, not [figure $want] s"
                        }
                    }
                }
                set positive [expr {[dict get $arc sense] eq "positive_unate"}]
                foreach edge {rise fall} {
                    set out [expr {($edge eq "rise") == $positive ? "rise" : "fall"}]
                    foreach label {ramp trim chain} {
                        set delay($label) [dict get [edge_of [pick $lines $bench $label] $edge] delay]
                    }
                    lappend rows [dict create corner $corner cell $cell output [output_of $arc] \
                        edge "[dict get $arc pin] $edge, [cells::get $cell outputs] $out" \
                        transition [expr {[dict get $r $edge transition] * 1e9}] real [expr {[dict get $r $edge delay] * 1e9}] \
                        ramp [expr {$delay(ramp) * 1e9}] trim [expr {$delay(trim) * 1e9}] chain [expr {$delay(chain) * 1e9}] \
                        between [expr {[liberty_delay $grid $arc $out [dict get $r $edge transition]] * 1e9}]]
                }
            }
        }

        report $rows $corners
        puts "waveform: chain shape fitted at [lindex $corners 0]: waveform = [toml $shape]"

        # Write the shape once every check has passed
        if {[lindex $corners 0] eq $fit_corner} {
            write_shape $shape $output [header $fit_corner]
            puts "waveform: wrote [file tail [file dirname $output]]/[file tail $output]; for signoff/ag.toml \[models\]: waveform = [toml $shape]"
        } else {
            puts "waveform: [file tail [file dirname $output]]/[file tail $output] left as it was: its shape is fitted at $fit_corner"
        }
        puts [format "waveform: done, %.1f s CPU in ngspice" $waveform::cpu]
    }
}

# Run the study
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {waveform::main [expr {[llength $argv] ? $argv : $waveform::corners}]} message]} {
        puts stderr $message
        exit 1
    }
}
