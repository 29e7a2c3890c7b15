# Characterisation decks

source [file join [file dirname [info script]] cells.tcl]

namespace eval deck {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # Loads: one ag_inv_1 input (3.10 fF, extracted) to 16 of them plus a
    # long routed wire; the middle points are the adder's real fanouts
    variable loads {0.0031 0.0062 0.0124 0.0217 0.0350 0.0550 0.0850}
    # Slews as shares of the corner's FO4 delay: from the fastest edge an
    # ag_ cell makes (ag_inv_1 into one input) to the slowest (ag_xor2_1
    # into the largest load)
    variable slew_factors {0.13 0.3 0.6 1.0 1.8 3.5 7}
    # Input edge, from char/waveform.txt (the input waveform study's
    # output): time in 20%-80% transitions from the start, share of the
    # swing.  Gate loads give the edge a long tail near the rail, and at
    # 0.5 V the next stage switches in that tail: a straight ramp gives
    # inverter delays up to 25% short.
    variable waveform_file [file join $here waveform.txt]
    variable waveform {}
    # Inputs of ag_inv_1 in its FO4 load, and the grid point the pin
    # capacitance is taken at (1-based slew, load: the FO4 point)
    variable fanout 4
    variable capacitance_point {3 3}
    # Pin-load bench: linear capacitors as shares of four pins' charge over
    # swing, a fixed count around the gates' delay-equivalent load (0.81 to
    # 1.00 of it at 0.5 V)
    variable sweep_factors {0.6 0.75 0.9 1.05 1.2}
    # A flop's D loads its driver through the master's pass gate, so four
    # D pins come to about 0.55 to 0.61 of their charge over swing: its
    # sweep reaches lower, with as many points
    variable flop_sweep_factors {0.4 0.6 0.8 1.0 1.2}

    # Read one corner of the locked limits: dict of name process vdd temp
    proc corner {name limits} {
        if {![file isfile $limits]} { error "deck: no limits file $limits" }
        set f [open $limits r]
        set text [read $f]
        close $f
        set corners {}
        set inside 0
        set current {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {$inside} { lappend corners $current }
                set inside [expr {$line eq {[[corner]]}}]
                set current {}
                continue
            }
            if {$inside && [regexp {^(name|process|vdd|temp)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
                dict set current $key $value
            }
        }
        if {$inside} { lappend corners $current }
        foreach c $corners {
            if {[dict exists $c name] && [dict get $c name] eq $name} {
                foreach key {process vdd temp} {
                    if {![dict exists $c $key]} { error "deck: corner $name has no $key in $limits" }
                }
                return $c
            }
        }
        error "deck: no corner $name in $limits"
    }

    # The kit's combined model library, which must exist
    proc models {kit} {
        set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        set lib [file join $pdk $kit libs.tech combined sky130.lib.spice]
        if {![file isfile $lib]} { error "deck: kit $kit has no combined models at $lib" }
        return $lib
    }

    proc netlist {cell extracted} {
        set path [file normalize [file join $extracted $cell.spice]]
        if {![file isfile $path]} {
            error "deck: no extracted netlist $path (run: signoff extract signoff/ag.toml $cell)"
        }
        return $path
    }

    # Read the scale file that the scale run wrote: dict of its figures
    proc read_scale {path} {
        if {![file isfile $path]} { error "deck: no scale file $path" }
        set f [open $path r]
        set d [dict create]
        foreach line [split [read $f] \n] {
            if {[regexp {^\s*(#.*)?$} $line]} { continue }
            if {![regexp {^(\w+)\s+(\S+)$} $line -> key value]} {
                close $f
                error "deck: $path: unparsed line '$line'"
            }
            dict set d $key $value
        }
        close $f
        if {![dict exists $d fo4_ns] || ![finite [dict get $d fo4_ns]] || [dict get $d fo4_ns] <= 0} {
            error "deck: $path has no positive fo4_ns"
        }
        return $d
    }

    # Index slews of a corner, ns
    proc slews {fo4} {
        variable slew_factors
        set out {}
        foreach k $slew_factors { lappend out [format %.4g [expr {$k * $fo4}]] }
        return $out
    }

    # A number as the decks print it: six significant digits
    proc figure {x} { return [format %.6g $x] }

    # A finite decimal number: Tcl's string is double also takes nan, inf
    # and hexadecimal
    proc finite {x} {
        return [expr {[regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $x]
                      && [scan $x %g v] == 1 && $v > -Inf && $v < Inf}]
    }

    # Read a waveform file: one "time share" pair a line, from (0, 0) to
    # share 1, both rising; # starts a comment
    proc read_waveform {path} {
        if {![file isfile $path]} { error "deck: no waveform file $path" }
        set f [open $path r]
        set lines [split [read $f] \n]
        close $f
        set out {}
        set n 0
        foreach line $lines {
            incr n
            if {[regexp {^\s*(#.*)?$} $line]} { continue }
            if {![regexp {^\s*(\S+)\s+(\S+)\s*$} $line -> t v] || ![finite $t] || ![finite $v]} {
                error "deck: $path:$n: '$line' is not a time and a share"
            }
            if {[llength $out] && ($t <= [lindex $out end 0] || $v <= [lindex $out end 1])} {
                error "deck: $path:$n: ($t, $v) does not rise from ([join [lindex $out end] {, }])"
            }
            lappend out [list $t $v]
        }
        if {[llength $out] < 2} { error "deck: $path holds [llength $out] points, not two or more" }
        if {[lindex $out 0 0] != 0 || [lindex $out 0 1] != 0} {
            error "deck: $path starts at ([join [lindex $out 0] {, }]), not (0, 0)"
        }
        if {[lindex $out end 1] != 1} { error "deck: $path ends at share [lindex $out end 1], not 1" }
        return $out
    }
    set waveform [read_waveform $waveform_file]

    # Common head of every deck: title, models, temperature, netlist,
    # supplies
    proc head {title corner lib net} {
        set vdd [dict get $corner vdd]
        append s "* $title\n"
        append s ".lib \"$lib\" [dict get $corner process]\n"
        append s ".temp [dict get $corner temp]\n"
        append s ".include \"$net\"\n"
        append s ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17 gmin=1e-15\n"
        append s "vvgnd vgnd 0 0\nvvnb vnb 0 0\nvvpb vpb 0 $vdd\nvvpwr vpwr 0 $vdd\n"
        return $s
    }

    # Scale deck: the family's reference inverter at FO4 and FO1, driven
    # by a shaping one with its own FO4 load, over a window of NS ns with
    # 4000 steps at most; the run retries with a longer window when an
    # edge is missing
    proc scale_deck {corner_name window options} {
        variable fanout
        set corner [corner $corner_name [dict get $options limits]]
        set vdd [dict get $corner vdd]
        set lib [models [dict get $options kit]]
        set inv [cells::family_get [dict get $options family] reference]
        set net [netlist $inv [dict get $options extracted]]
        set s [head "$inv FO4 and FO1 at $corner_name, window $window ns" $corner $lib $net]
        set w [expr {$window * 1e-9}]
        set t1 [expr {0.02 * $w}]
        set t2 [expr {0.5 * $w}]
        set ramp [expr {0.01 * $w}]
        append s "vin in 0 pwl(0 0 [figure $t1] 0 [figure [expr {$t1 + $ramp}]] $vdd [figure $t2] $vdd [figure [expr {$t2 + $ramp}]] 0)\n"
        # Shape the edge with two inverters, each loaded as the DUT is, so
        # that the DUT sees an edge that a chain makes: one stage driven
        # by the source's fast ramp gives an edge with a longer tail
        append s "xfirst in vgnd vnb vpb vpwr first $inv\n"
        for {set i 1} {$i < $fanout} {incr i} {
            append s "xfirst_load$i first vgnd vnb vpb vpwr first_out$i $inv\n"
        }
        append s "xshape first vgnd vnb vpb vpwr drive $inv\n"
        for {set i 1} {$i < $fanout} {incr i} {
            append s "xshape_load$i drive vgnd vnb vpb vpwr shape_out$i $inv\n"
        }
        append s "xfo4 drive vgnd vnb vpb vpwr fo4 $inv\n"
        for {set i 1} {$i <= $fanout} {incr i} {
            append s "xfo4_load$i fo4 vgnd vnb vpb vpwr fo4_out$i $inv\n"
        }
        append s "xfo1_shape in vgnd vnb vpb vpwr drive1 $inv\n"
        append s "xfo1 drive1 vgnd vnb vpb vpwr fo1 $inv\n"
        append s "xfo1_load fo1 vgnd vnb vpb vpwr fo1_out $inv\n"
        set half [expr {$vdd / 2.0}]
        set lo [expr {0.2 * $vdd}]
        set hi [expr {0.8 * $vdd}]
        append s ".control\n"
        append s "tran [figure [expr {$w / 4000}]] [figure $w] 0 [figure [expr {$w / 4000}]]\n"
        append s "meas tran fall TRIG v(drive) VAL=$half RISE=1 TARG v(fo4) VAL=$half FALL=1\n"
        append s "meas tran rise TRIG v(drive) VAL=$half FALL=1 TARG v(fo4) VAL=$half RISE=1\n"
        append s "meas tran fall_slew TRIG v(fo4) VAL=$hi FALL=1 TARG v(fo4) VAL=$lo FALL=1\n"
        append s "meas tran rise_slew TRIG v(fo4) VAL=$lo RISE=1 TARG v(fo4) VAL=$hi RISE=1\n"
        append s "meas tran fo1_fall_slew TRIG v(fo1) VAL=$hi FALL=1 TARG v(fo1) VAL=$lo FALL=1\n"
        append s "meas tran fo1_rise_slew TRIG v(fo1) VAL=$lo RISE=1 TARG v(fo1) VAL=$hi RISE=1\n"
        # Settled means within 5% of the rail just before each next edge
        append s "meas tran low_end FIND v(fo4) AT=[figure [expr {$t2 * 0.999}]]\n"
        append s "meas tran high_end FIND v(fo4) AT=[figure [expr {$w * 0.999}]]\n"
        append s "meas tran drive_rise_slew TRIG v(drive) VAL=$lo RISE=1 TARG v(drive) VAL=$hi RISE=1\n"
        append s "meas tran drive_fall_slew TRIG v(drive) VAL=$hi FALL=1 TARG v(drive) VAL=$lo FALL=1\n"
        append s "echo \"SCALE fall \$&fall rise \$&rise fall_slew \$&fall_slew rise_slew \$&rise_slew\
fo1_fall_slew \$&fo1_fall_slew fo1_rise_slew \$&fo1_rise_slew drive_rise_slew \$&drive_rise_slew\
drive_fall_slew \$&drive_fall_slew low_end \$&low_end high_end \$&high_end\"\n"
        append s "rusage all\n.endc\n.end\n"
        return $s
    }

    # Time of a share of the swing along the waveform
    proc shape_time {share} {
        variable waveform
        foreach a [lrange $waveform 0 end-1] b [lrange $waveform 1 end] {
            lassign $a ta va
            lassign $b tb vb
            if {$share >= $va && $share <= $vb && $vb > $va} {
                return [expr {$ta + ($tb - $ta) * ($share - $va) / ($vb - $va)}]
            }
        }
        error "deck: the waveform never reaches $share of the swing"
    }

    # Points of one input edge starting at T0 whose 20%-80% transition is
    # SLEW: a list of time and level pairs, rising or falling
    proc edge_points {t0 slew vdd rising} {
        variable waveform
        set unit [expr {$slew / ([shape_time 0.8] - [shape_time 0.2])}]
        set out {}
        foreach point $waveform {
            lassign $point t share
            set level [expr {$rising ? $share * $vdd : (1 - $share) * $vdd}]
            lappend out [figure [expr {$t0 + $t * $unit}]] [figure $level]
        }
        return $out
    }

    # Length of an edge of 20%-80% transition SLEW
    proc edge_length {slew} {
        variable waveform
        return [expr {[lindex $waveform end 0] * $slew / ([shape_time 0.8] - [shape_time 0.2])}]
    }

    # One point's timing: the input rises at t1 and falls at t2, each edge
    # followed by WINDOW to settle
    proc edges {slew window} {
        set length [edge_length $slew]
        set t1 [expr {0.1 * $length}]
        set t2 [expr {$t1 + $length + $window}]
        set end [expr {$t2 + $length + $window}]
        return [list $t1 $t2 $end $length]
    }

    # Read the scale file a cell's decks take, refusing another family's
    # time scale; a scale file that names no reference is ag_inv_1's, as
    # those written before the kit's were
    proc cell_scale {cell options} {
        set scale [read_scale [dict get $options scale]]
        set inv [cells::family_get [cells::family $cell] reference]
        set named [expr {[dict exists $scale reference] ? [dict get $scale reference] : "ag_inv_1"}]
        if {$named ne $inv} {
            error "deck: [dict get $options scale] is $named's time scale; $cell takes $inv's"
        }
        return $scale
    }

    # Cell deck: every arc, side state, slew and load of CELL at CORNER
    proc cell_deck {cell corner_name options} {
        variable loads
        variable fanout
        if {[cells::sequential $cell]} { return [flop_deck $cell $corner_name $options] }
        set corner [corner $corner_name [dict get $options limits]]
        set vdd [dict get $corner vdd]
        set lib [models [dict get $options kit]]
        set net [netlist $cell [dict get $options extracted]]
        set scale [cell_scale $cell $options]
        set fo4 [expr {[dict get $scale fo4_ns] * 1e-9}]
        set slews [slews [dict get $scale fo4_ns]]
        set settle_factor [cells::get $cell settle]
        set divisor [dict get $options divisor]
        set ins [cells::get $cell inputs]
        set out [lindex [cells::get $cell outputs] 0]
        set half [expr {$vdd / 2.0}]
        set lo [expr {0.2 * $vdd}]
        set hi [expr {0.8 * $vdd}]

        set s [head "$cell at $corner_name: characterisation, FO4 [dict get $scale fo4_ns] ns" $corner $lib $net]
        set ports [string tolower [cells::ports $cell]]
        append s "xdut $ports $cell\n"
        foreach p $ins {
            set n [string tolower $p]
            append s "v$n $n 0 pwl(0 0 1 0)\n"
        }
        append s "cload [string tolower $out] 0 1f\n"
        append s ".control\n"
        # Name the grid in the log, so the reader can check it
        append s "echo \"GRID slews $slews loads $loads fo4_ns [dict get $scale fo4_ns] vdd $vdd\"\n"

        # Leakage: one operating point an input state
        foreach state [cells::states $cell] {
            set label [state_label $state]
            dict for {p v} $state {
                set n [string tolower $p]
                append s "alter @v$n\[pwl\] = \[ 0 [expr {$v * $vdd}] 1 [expr {$v * $vdd}] \]\n"
            }
            append s "op\n"
            set terms {}
            foreach src [concat {vpwr vpb} [string tolower $ins]] {
                lappend terms "-v($src)*i(v$src)"
            }
            append s "let power = [join $terms +]\n"
            append s "echo \"LEAK $label \$&power\"\n"
            append s "destroy all\n"
        }

        # Transients: per arc, side state, slew and load; input rises at
        # t1 and falls at t2, and both output edges are measured
        set only [dict get $options only]
        set arcs [cells::arcs $cell]
        set arc_index 0
        foreach arc $arcs {
            incr arc_index
            # Name the arc in the output, for the run's progress
            set sides [lmap side [dict get $arc sides] { expr {[dict size $side] ? [state_label $side] : "none"} }]
            append s "echo \"ARC $arc_index of [llength $arcs]: [dict get $arc pin] to $out, side [join $sides /]\"\n"
            set pin [string tolower [dict get $arc pin]]
            set positive [expr {[dict get $arc sense] eq "positive_unate"}]
            # Output edge after the input's rise and after its fall
            set first [expr {$positive ? "RISE" : "FALL"}]
            set second [expr {$positive ? "FALL" : "RISE"}]
            foreach side [dict get $arc sides] {
                set side_label [expr {[dict size $side] ? [state_label $side] : "none"}]
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    for {set j 0} {$j < [llength $loads]} {incr j} {
                        if {$only ne "" && $only ne [list $arc_index [expr {$i + 1}] [expr {$j + 1}]]} {
                            continue
                        }
                        set slew [expr {[lindex $slews $i] * 1e-9}]
                        set load [lindex $loads $j]
                        # Allow each edge twice its settling time after the
                        # input edge
                        set settle [expr {2.0 * $settle_factor * $fo4 * (1.0 + $load / (0.0031 * $fanout))}]
                        lassign [edges $slew $settle] t1 t2 end length
                        set step [expr {$slew / $divisor}]
                        dict for {p v} $side {
                            set n [string tolower $p]
                            append s "alter @v$n\[pwl\] = \[ 0 [expr {$v * $vdd}] 1 [expr {$v * $vdd}] \]\n"
                        }
                        append s "alter @v$pin\[pwl\] = \[ 0 0 [edge_points $t1 $slew $vdd 1]\
[edge_points $t2 $slew $vdd 0] [figure [expr {$end * 2}]] 0 \]\n"
                        append s "alter cload = [figure [expr {$load * 1e-12}]]\n"
                        append s "tran [figure $step] [figure $end] 0 [figure $step]\n"
                        set o [string tolower $out]
                        append s "meas tran delay1 TRIG v($pin) VAL=$half RISE=1 TARG v($o) VAL=$half $first=1\n"
                        append s "meas tran delay2 TRIG v($pin) VAL=$half FALL=1 TARG v($o) VAL=$half $second=1\n"
                        append s [slew_meas slew1 $o $first $lo $hi]
                        append s [slew_meas slew2 $o $second $lo $hi]
                        append s "meas tran supply1 INTEG i(vvpwr) FROM=[figure $t1] TO=[figure $t2]\n"
                        append s "meas tran supply2 INTEG i(vvpwr) FROM=[figure $t2] TO=[figure $end]\n"
                        append s "meas tran well1 INTEG i(vvpb) FROM=[figure $t1] TO=[figure $t2]\n"
                        append s "meas tran well2 INTEG i(vvpb) FROM=[figure $t2] TO=[figure $end]\n"
                        append s "meas tran charge1 INTEG i(v$pin) FROM=[figure $t1] TO=[figure $t2]\n"
                        append s "meas tran charge2 INTEG i(v$pin) FROM=[figure $t2] TO=[figure $end]\n"
                        # Settled: the output within 5% of its rail at the
                        # end of each window
                        append s "meas tran end1 FIND v($o) AT=[figure [expr {$t2 * 0.999}]]\n"
                        append s "meas tran end2 FIND v($o) AT=[figure [expr {$end * 0.999}]]\n"
                        append s "echo \"POINT arc [list $arc_index] side $side_label slew [expr {$i + 1}] load [expr {$j + 1}]\
window [figure [expr {$t2 - $t1}]] delay1 \$&delay1 delay2 \$&delay2 slew1 \$&slew1 slew2 \$&slew2\
supply1 \$&supply1 supply2 \$&supply2 well1 \$&well1 well2 \$&well2 charge1 \$&charge1 charge2 \$&charge2\
end1 \$&end1 end2 \$&end2\"\n"
                        append s "destroy all\n"
                    }
                }
            }
        }
        append s "rusage all\n.endc\n.end\n"
        return $s
    }

    # A flop's time scale: the corner, its FO4 in s, the index slews and
    # the settling window of an edge into LOAD (pF), twice the cell's
    # settling time as for a combinational cell
    proc flop_scale {cell corner_name options} {
        variable fanout
        set corner [corner $corner_name [dict get $options limits]]
        set scale [cell_scale $cell $options]
        set fo4 [expr {[dict get $scale fo4_ns] * 1e-9}]
        return [dict create corner $corner fo4 $fo4 fo4_ns [dict get $scale fo4_ns] \
                    slews [slews [dict get $scale fo4_ns]] settle [expr {2.0 * [cells::get $cell settle] * $fo4}]]
    }
    proc flop_window {scale load} {
        variable fanout
        return [expr {[dict get $scale settle] * (1.0 + $load / (0.0031 * $fanout))}]
    }

    # A PWL list from LEVEL (0 or 1) through EDGES, each {start slew}
    proc flop_pwl {level edges vdd stop} {
        set points [list 0 [expr {$level * $vdd}]]
        foreach e $edges {
            lassign $e start slew
            set level [expr {!$level}]
            lappend points {*}[edge_points $start $slew $vdd $level]
        }
        lappend points [figure [expr {$stop * 2}]] [expr {$level * $vdd}]
        return "\[ [join $points] \]"
    }

    # The flop's states, CLK D Q, each with the edge that reaches it from
    # the last, in the order the leakage transient walks them; the edge
    # of a state that is not read only sets D for the next
    variable flop_walk {
        {clk rise {CLK 1 D 0 Q 0}}
        {d rise {CLK 1 D 1 Q 0}}
        {clk fall {CLK 0 D 1 Q 0}}
        {d fall {CLK 0 D 0 Q 0}}
        {d rise {}}
        {clk rise {CLK 1 D 1 Q 1}}
        {d fall {CLK 1 D 0 Q 1}}
        {clk fall {CLK 0 D 0 Q 1}}
        {d rise {CLK 0 D 1 Q 1}}
    }

    # Flop deck: leakage of each state of CLK, D and Q from one transient
    # that walks them, then for every CLK slew and load one transient: the
    # clock loads Q low, D rises with the clock low, the clock rises (Q
    # rises), falls, D falls, and the clock rises (Q falls); at the first
    # load a second clock pulse with D low and Q low comes first, for the
    # clock's own energy.  D's edges take the clock's slew.
    proc flop_deck {cell corner_name options} {
        variable loads
        variable flop_walk
        set scale [flop_scale $cell $corner_name $options]
        set corner [dict get $scale corner]
        set vdd [dict get $corner vdd]
        set slews [dict get $scale slews]
        set lib [models [dict get $options kit]]
        set net [netlist $cell [dict get $options extracted]]
        set divisor [dict get $options divisor]
        set half [expr {$vdd / 2.0}]
        set lo [expr {0.2 * $vdd}]
        set hi [expr {0.8 * $vdd}]
        set clock [string tolower [cells::get $cell clock]]
        set data [string tolower [cells::get $cell next_state]]
        set out [string tolower [lindex [cells::get $cell outputs] 0]]

        set s [head "$cell at $corner_name: characterisation, FO4 [dict get $scale fo4_ns] ns" $corner $lib $net]
        append s "xdut [string tolower [cells::ports $cell]] $cell\n"
        append s "v$clock $clock 0 pwl(0 0 1 0)\nv$data $data 0 pwl(0 0 1 0)\n"
        append s "cload $out 0 1f\n"
        append s ".control\n"
        append s "echo \"GRID slews $slews loads $loads fo4_ns [dict get $scale fo4_ns] vdd $vdd\"\n"

        # Leakage: the mean power over the last tenth of each state's
        # window, at the FO4 slew and the first load
        set slew [expr {[lindex $slews 2] * 1e-9}]
        set length [edge_length $slew]
        set window [flop_window $scale [lindex $loads 0]]
        set t [expr {0.1 * $length}]
        set edges [dict create $clock {} $data {}]
        set reads {}
        foreach step $flop_walk {
            lassign $step source edge state
            dict lappend edges [string tolower $source] [list $t $slew]
            set t [expr {$t + $length + $window}]
            if {[llength $state]} { lappend reads $state $t }
        }
        append s "alter @v$clock\[pwl\] = [flop_pwl 0 [dict get $edges $clock] $vdd $t]\n"
        append s "alter @v$data\[pwl\] = [flop_pwl 0 [dict get $edges $data] $vdd $t]\n"
        append s "alter cload = [figure [expr {[lindex $loads 0] * 1e-12}]]\n"
        append s "tran [figure [expr {$slew / $divisor}]] [figure $t] 0 [figure [expr {$slew / $divisor}]]\n"
        append s "let leak_power = -v(vpwr)*i(vvpwr)-v(vpb)*i(vvpb)-v($clock)*i(v$clock)-v($data)*i(v$data)\n"
        foreach {state end} $reads {
            set label [state_label $state]
            append s "meas tran leak AVG leak_power FROM=[figure [expr {$end - 0.1 * $window}]] TO=[figure $end]\n"
            append s "meas tran level FIND v($out) AT=[figure $end]\n"
            append s "echo \"FLOPLEAK state $label power \$&leak q \$&level\"\n"
        }
        append s "destroy all\n"

        # CLK-to-Q: one transient a CLK slew and load
        set only [dict get $options only]
        append s "echo \"ARC 1 of 1: [cells::get $cell clock] to [string toupper $out], side none\"\n"
        for {set i 0} {$i < [llength $slews]} {incr i} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                if {$only ne "" && $only ne [list 1 [expr {$i + 1}] [expr {$j + 1}]]} { continue }
                set slew [expr {[lindex $slews $i] * 1e-9}]
                set load [lindex $loads $j]
                set length [edge_length $slew]
                set wq [flop_window $scale $load]
                set w0 [dict get $scale settle]
                # Edges in order: source, edge, window after it, name
                set steps [list $clock rise $wq load $clock fall $w0 clock_fall]
                if {$j == 0} { lappend steps $clock rise $w0 clock_rise $clock fall $w0 reopen }
                lappend steps $data rise $w0 d_rise $clock rise $wq q_rise $clock fall $w0 fall \
                    $data fall $w0 d_fall $clock rise $wq q_fall
                set t [expr {0.1 * $length}]
                set edges [dict create $clock {} $data {}]
                set at [dict create]
                foreach {source edge window name} $steps {
                    dict lappend edges $source [list $t $slew]
                    dict set at $name [list $t [expr {$t + $length + $window}]]
                    set t [expr {$t + $length + $window}]
                }
                append s "alter @v$clock\[pwl\] = [flop_pwl 0 [dict get $edges $clock] $vdd $t]\n"
                append s "alter @v$data\[pwl\] = [flop_pwl 0 [dict get $edges $data] $vdd $t]\n"
                append s "alter cload = [figure [expr {$load * 1e-12}]]\n"
                set step [expr {$slew / $divisor}]
                append s "tran [figure $step] [figure $t] 0 [figure $step]\n"
                set fields "slew [expr {$i + 1}] load [expr {$j + 1}]"
                foreach edge {rise fall} {
                    lassign [dict get $at q_$edge] from to
                    set E [string toupper $edge]
                    append s "meas tran delay_$edge TRIG v($clock) VAL=$half RISE=1 TD=[figure $from]\
TARG v($out) VAL=$half $E=1 TD=[figure $from]\n"
                    if {$edge eq "rise"} {
                        append s "meas tran slew_$edge TRIG v($out) VAL=$lo RISE=1 TD=[figure $from] TARG v($out) VAL=$hi RISE=1 TD=[figure $from]\n"
                    } else {
                        append s "meas tran slew_$edge TRIG v($out) VAL=$hi FALL=1 TD=[figure $from] TARG v($out) VAL=$lo FALL=1 TD=[figure $from]\n"
                    }
                    append fields " window_$edge [figure [expr {$to - $from}]] delay_$edge \$&delay_$edge slew_$edge \$&slew_$edge"
                }
                # Charge and energy over each window that is read, and Q
                # at its end, which must have settled; the clock's own
                # pulse on a line of its own
                set clock_fields "slew [expr {$i + 1}]"
                foreach {line names} {fields {load q_rise q_fall d_rise d_fall fall} clock_fields {clock_rise clock_fall}} {
                    if {$line eq "clock_fields" && $j != 0} { continue }
                    foreach name $names {
                        lassign [dict get $at $name] from to
                        if {$name ne "load"} {
                            set src [expr {[string match d_* $name] ? $data : $clock}]
                            append s "meas tran supply_$name INTEG i(vvpwr) FROM=[figure $from] TO=[figure $to]\n"
                            append s "meas tran well_$name INTEG i(vvpb) FROM=[figure $from] TO=[figure $to]\n"
                            append s "meas tran charge_$name INTEG i(v$src) FROM=[figure $from] TO=[figure $to]\n"
                            append $line " window_$name [figure [expr {$to - $from}]] supply_$name \$&supply_$name\
well_$name \$&well_$name charge_$name \$&charge_$name"
                        }
                        append s "meas tran end_$name FIND v($out) AT=[figure [expr {$to * 0.999}]]\n"
                        append $line " end_$name \$&end_$name"
                    }
                }
                append s "echo \"FLOP $fields\"\n"
                if {$j == 0} { append s "echo \"CLOCK $clock_fields\"\n" }
                append s "destroy all\n"
            }
        }
        append s "rusage all\n.endc\n.end\n"
        return $s
    }

    # Trial deck of a flop's setup and hold: one transient a trial.  Each
    # trial is a dict: key, kind (setup, hold or reference), edge (of D
    # that the constraint is on: rise or fall), d_slew and clk_slew (ns)
    # and offset (ns): for setup, D's 50% point before the capturing
    # clock's; for hold, D's 50% point after it.  BRACKET (ns) is the
    # greatest offset any trial of the deck may take.  The clock loads Q
    # with the value the capture is to replace and opens the master; a
    # hold trial's D takes the captured value while the clock is high.
    proc trial_deck {cell corner_name options trials bracket} {
        variable loads
        variable capacitance_point
        set scale [flop_scale $cell $corner_name $options]
        set corner [dict get $scale corner]
        set vdd [dict get $corner vdd]
        set lib [models [dict get $options kit]]
        set net [netlist $cell [dict get $options extracted]]
        set half [expr {$vdd / 2.0}]
        set clock [string tolower [cells::get $cell clock]]
        set data [string tolower [cells::get $cell next_state]]
        set out [string tolower [lindex [cells::get $cell outputs] 0]]
        set load [lindex $loads [expr {[lindex $capacitance_point 1] - 1}]]
        set wq [flop_window $scale $load]
        set w0 [dict get $scale settle]
        set b [expr {$bracket * 1e-9}]

        set s [head "$cell at $corner_name: setup and hold trials, FO4 [dict get $scale fo4_ns] ns" $corner $lib $net]
        append s "xdut [string tolower [cells::ports $cell]] $cell\n"
        append s "v$clock $clock 0 pwl(0 0 1 0)\nv$data $data 0 pwl(0 0 1 0)\n"
        append s "cload $out 0 [figure [expr {$load * 1e-12}]]\n"
        append s ".control\n"
        set keys {}
        foreach trial $trials {
            foreach name {key kind edge d_slew clk_slew offset} {
                if {![dict exists $trial $name]} { error "deck: trial '$trial' has no $name" }
            }
            set key [dict get $trial key]
            if {![regexp {^[A-Za-z0-9_]+$} $key] || $key in $keys} { error "deck: trial key '$key' is not a new name" }
            lappend keys $key
            set kind [dict get $trial kind]
            set edge [dict get $trial edge]
            if {$kind ni {setup hold reference}} { error "deck: trial $key: kind '$kind' is not setup, hold or reference" }
            if {$edge ni {rise fall}} { error "deck: trial $key: edge '$edge' is not rise or fall" }
            foreach name {d_slew clk_slew offset} {
                if {![finite [dict get $trial $name]]} { error "deck: trial $key: $name '[dict get $trial $name]' is not a number" }
            }
            set offset [expr {[dict get $trial offset] * 1e-9}]
            if {abs($offset) > $b * (1 + 1e-9)} {
                error "deck: trial $key: offset [dict get $trial offset] ns lies past the bracket of $bracket ns"
            }
            set ds [expr {[dict get $trial d_slew] * 1e-9}]
            set cs [expr {[dict get $trial clk_slew] * 1e-9}]
            set dl [edge_length $ds]
            set cl [edge_length $cs]
            # The value the capture takes and the one Q holds before it
            set rising [expr {$edge eq "rise"}]
            set captured [expr {$kind eq "hold" ? !$rising : $rising}]
            # Clock: rises at t0 (Q takes the old value), falls, and rises
            # at capture, its 50% point, with room for any offset either side
            set t0 [expr {0.1 * $cl}]
            set t1 [expr {$t0 + $cl + $wq}]
            set capture [expr {$t1 + $cl + $w0 + $b + $dl + [shape_time 0.5] * $cl / ([shape_time 0.8] - [shape_time 0.2])}]
            set capture_start [expr {$capture - [shape_time 0.5] * $cs / ([shape_time 0.8] - [shape_time 0.2])}]
            set stop [expr {$capture + $b + $dl + $wq}]
            set unit [expr {$ds / ([shape_time 0.8] - [shape_time 0.2])}]
            set d_half [expr {[shape_time 0.5] * $unit}]
            set clk_edges [list [list $t0 $cs] [list $t1 $cs] [list $capture_start $cs]]
            switch -- $kind {
                reference { set d_edges [list [list [expr {$t1 + $cl + 0.5 * $w0}] $ds]] }
                setup { set d_edges [list [list [expr {$capture - $offset - $d_half}] $ds]] }
                hold {
                    set d_edges [list [list [expr {$t0 + $cl + 0.5 * $wq}] $ds] \
                                     [list [expr {$capture + $offset - $d_half}] $ds]]
                }
            }
            append s "alter @v$clock\[pwl\] = [flop_pwl 0 $clk_edges $vdd $stop]\n"
            append s "alter @v$data\[pwl\] = [flop_pwl [expr {!$captured}] $d_edges $vdd $stop]\n"
            set step [expr {min($ds, $cs) / [dict get $options divisor]}]
            append s "tran [figure $step] [figure $stop] 0 [figure $step]\n"
            # Name no measure as a node: ngspice's v(q) would read it
            append s "meas tran clock_at WHEN v($clock)=$half RISE=2\n"
            append s "meas tran data_at WHEN v($data)=$half CROSS=LAST\n"
            append s "meas tran output_at WHEN v($out)=$half CROSS=LAST\n"
            append s "meas tran output_before FIND v($out) AT=[figure $t1]\n"
            append s "meas tran output_end FIND v($out) AT=[figure [expr {$stop * 0.999}]]\n"
            append s "echo \"TRIAL key $key captured $captured clk \$&clock_at d \$&data_at q \$&output_at\
init \$&output_before final \$&output_end\"\n"
            append s "destroy all\n"
        }
        append s "rusage all\n.endc\n.end\n"
        return $s
    }

    # The pin-load bench's deck, beside the cell deck
    proc pins_name {cell} { return ${cell}_pins.sp }

    # A side state's label as the decks print it
    proc side_label {side} { expr {[dict size $side] ? [state_label $side] : "none"} }

    # Linear capacitors of the pin-load bench's sweep, pF: shares of four
    # pins' charge over swing, the mean of the rising and falling input's.
    # CAPACITANCE: the cell data's entries, one a pin and side state.
    proc sweep {capacitance pin side {cell ""}} {
        variable fanout
        variable sweep_factors
        variable flop_sweep_factors
        set factors [expr {$cell ne "" && [cells::sequential $cell] ? $flop_sweep_factors : $sweep_factors}]
        foreach entry $capacitance {
            if {[dict get $entry pin] eq $pin && [dict get $entry side] eq $side} {
                set centre [expr {$fanout * ([dict get $entry rise] + [dict get $entry fall]) / 2.0}]
                return [lmap factor $factors { figure [expr {$factor * $centre}] }]
            }
        }
        error "deck: no charge over swing of pin $pin side [side_label $side] to centre the sweep on"
    }

    # Pin-load bench of CELL at CORNER, run after the cell deck: for each
    # input pin and side state, the family's reference inverter drives four
    # copies of the cell on that pin, their other inputs at the side state
    # and each output loaded as at the capacitance point; beside it, the
    # same inverter drives each capacitor of the sweep.  The input edge is
    # the capacitance point's slew, rising at t1 and falling at t2.
    # CAPACITANCE: the cell data's charge over swing, from the cell deck.
    proc pins_deck {cell corner_name options capacitance} {
        variable loads
        variable fanout
        variable capacitance_point
        variable sweep_factors
        set corner [corner $corner_name [dict get $options limits]]
        set vdd [dict get $corner vdd]
        set lib [models [dict get $options kit]]
        set extracted [dict get $options extracted]
        set net [netlist $cell $extracted]
        set inv [cells::family_get [cells::family $cell] reference]
        set driver [netlist $inv $extracted]
        set scale [read_scale [dict get $options scale]]
        set fo4 [expr {[dict get $scale fo4_ns] * 1e-9}]
        lassign $capacitance_point cap_i cap_j
        set slew_ns [lindex [slews [dict get $scale fo4_ns]] [expr {$cap_i - 1}]]
        set slew [expr {$slew_ns * 1e-9}]
        set load [lindex $loads [expr {$cap_j - 1}]]
        set ins [cells::get $cell inputs]
        set out [lindex [cells::get $cell outputs] 0]
        set half [expr {$vdd / 2.0}]
        set count [llength $sweep_factors]

        set s [head "$cell at $corner_name: pin loads, driver $inv, slew $slew_ns ns" $corner $lib $net]
        if {$driver ne $net} { append s ".include \"$driver\"\n" }
        # Four copies a pin, its other inputs on side sources
        foreach pin $ins {
            set p [string tolower $pin]
            append s "vdrive_$p drive_$p 0 pwl(0 0 1 0)\n"
            append s "xdriver_$p drive_$p vgnd vnb vpb vpwr gates_$p $inv\n"
            foreach other $ins {
                set q [string tolower $other]
                if {$other ne $pin} { append s "vside_${p}_$q side_${p}_$q 0 0\n" }
            }
            for {set k 1} {$k <= $fanout} {incr k} {
                set words [lmap port [cells::ports $cell] {
                    expr {$port eq $pin ? "gates_$p"
                          : $port in $ins ? "side_${p}_[string tolower $port]"
                          : $port eq $out ? "gate_${p}_out$k" : [string tolower $port]}
                }]
                append s "xgate_${p}_$k [join $words] $cell\n"
                append s "cgate_${p}_out$k gate_${p}_out$k 0 [figure [expr {$load * 1e-12}]]\n"
            }
        }
        # The sweep: one driver a capacitor, all from one source
        append s "vsweep sweep 0 pwl(0 0 1 0)\n"
        for {set k 1} {$k <= $count} {incr k} {
            append s "xsweep$k sweep vgnd vnb vpb vpwr sweep$k $inv\n"
            append s "csweep$k sweep$k 0 1f\n"
        }

        # Allow each edge twice the driver's settling time into twice the
        # FO4 load, more than the gates or the sweep's greatest capacitor
        # give it; the reader checks that every output settled
        set settle [expr {2.0 * [cells::get $inv settle] * $fo4 * 3.0}]
        lassign [edges $slew $settle] t1 t2 end
        set step [expr {$slew / [dict get $options divisor]}]
        set pwl "\[ 0 0 [edge_points $t1 $slew $vdd 1] [edge_points $t2 $slew $vdd 0] [figure [expr {$end * 2}]] 0 \]"
        append s ".control\n"
        set benches [pin_benches $cell]
        set index 0
        foreach {pin side} $benches {
            set p [string tolower $pin]
            set caps [sweep $capacitance $pin $side $cell]
            # Name the bench in the output, for the run's progress
            append s "echo \"PINS [incr index] of [expr {[llength $benches] / 2}]: pin $pin, side [side_label $side]\"\n"
            dict for {q v} $side {
                append s "alter vside_${p}_[string tolower $q] = [expr {$v * $vdd}]\n"
            }
            append s "alter @vdrive_$p\[pwl\] = $pwl\n"
            append s "alter @vsweep\[pwl\] = $pwl\n"
            set k 0
            foreach c $caps { append s "alter csweep[incr k] = [figure [expr {$c * 1e-12}]]\n" }
            append s "tran [figure $step] [figure $end] 0 [figure $step]\n"
            # Edge 1 follows the input's rise, where each driver's output
            # falls; each output must settle low before t2 and high before
            # the end
            set drivers [list gate_ drive_$p gates_$p]
            for {set k 1} {$k <= $count} {incr k} { lappend drivers sweep${k}_ sweep sweep$k }
            foreach {m from node} $drivers {
                append s "meas tran ${m}rise TRIG v($from) VAL=$half FALL=1 TARG v($node) VAL=$half RISE=1\n"
                append s "meas tran ${m}fall TRIG v($from) VAL=$half RISE=1 TARG v($node) VAL=$half FALL=1\n"
                append s "meas tran ${m}low FIND v($node) AT=[figure [expr {$t2 * 0.999}]]\n"
                append s "meas tran ${m}high FIND v($node) AT=[figure [expr {$end * 0.999}]]\n"
            }
            set fields "gate_rise \$&gate_rise gate_fall \$&gate_fall gate_low \$&gate_low gate_high \$&gate_high"
            set k 0
            foreach c $caps {
                incr k
                append fields " cap$k $c rise$k \$&sweep${k}_rise fall$k \$&sweep${k}_fall\
low$k \$&sweep${k}_low high$k \$&sweep${k}_high"
            }
            append s "echo \"PINLOAD pin $pin side [side_label $side] $fields\"\n"
            append s "destroy all\n"
            dict for {q v} $side { append s "alter vside_${p}_[string tolower $q] = 0\n" }
            append s "alter @vdrive_$p\[pwl\] = \[ 0 0 1 0 \]\n"
        }
        append s "rusage all\n.endc\n.end\n"
        return $s
    }

    # The pin-load bench's pins and side states: each input with each side
    # state of its arcs, or for a flop the clock with D low and D with
    # the clock low, where the master is open and D loads most
    proc pin_benches {cell} {
        if {[cells::sequential $cell]} {
            set clock [cells::get $cell clock]
            set data [cells::get $cell next_state]
            return [list $clock [dict create $data 0] $data [dict create $clock 0]]
        }
        set benches {}
        foreach pin [cells::get $cell inputs] {
            foreach arc [cells::arcs $cell] {
                if {[dict get $arc pin] ne $pin} { continue }
                foreach side [dict get $arc sides] { lappend benches $pin $side }
            }
        }
        return $benches
    }

    # 20%-80% of an output edge, in the edge's own direction
    proc slew_meas {name node edge lo hi} {
        if {$edge eq "RISE"} {
            return "meas tran $name TRIG v($node) VAL=$lo RISE=1 TARG v($node) VAL=$hi RISE=1\n"
        }
        return "meas tran $name TRIG v($node) VAL=$hi FALL=1 TARG v($node) VAL=$lo FALL=1\n"
    }

    # A state as A0B1
    proc state_label {state} {
        set s ""
        dict for {p v} $state { append s $p$v }
        return $s
    }

    proc options {argv} {
        set o [dict create extracted [file join $deck::root build extracted] kit sky130A \
            limits [file join $deck::root signoff ag.limits.toml] divisor 20 scale "" only "" window 2000 \
            family ag]
        foreach {k v} $argv {
            set key [string range $k 1 end]
            if {[string index $k 0] ne "-" || ![dict exists $o $key]} { error "deck: unknown option $k" }
            if {$key eq "only"} { set v [split $v ,] }
            dict set o $key $v
        }
        if {![string is double -strict [dict get $o divisor]] || [dict get $o divisor] <= 0} {
            error "deck: -divisor must be a positive number"
        }
        if {[catch {cells::family_get [dict get $o family] reference} message]} {
            error "deck: -family: $message"
        }
        return $o
    }

    proc write {path text} {
        file mkdir [file dirname $path]
        set f [open $path w]
        puts -nonewline $f $text
        close $f
    }

    # Study benches: a spec gives one deck of the sizing study or the path
    # probe, a Tcl list a line, each a keyword then field names and values
    # (kinds below; the fields in spec_optional may be left out); # starts
    # a comment
    variable spec_grammar {
        title   {text text}
        corner  {name word}
        vdd     {volts positive}
        netlist {path file}
        models  {path file}
        solver  {name solver}
        window  {start positive half positive}
        dut     {tag word subckt word ports words output word}
        chain   {key word dut word pin word sense sense fanout count slew positive wire capacitance
                 energy flag static static}
        pin     {key word dut word pin word fanout count slew positive wire capacitance static static}
        ac      {key word dut word pin word fanout count wire capacitance static static}
        source  {name word node word level flag slew positive at times}
        run     {label label step positive stop positive write written}
        control {line text}
    }
    variable spec_optional {run {label write}}
    # Keywords given at most once, and those every spec needs
    variable spec_once {title corner vdd netlist models solver window}
    variable spec_needed {title corner vdd netlist run}

    # Why VALUE is not of KIND, or "" when it is
    proc spec_fault {kind value} {
        switch -- $kind {
            text { if {[string trim $value] eq ""} { return "is empty" } }
            word { if {![regexp {^[A-Za-z0-9_]+$} $value]} { return "is not a name" } }
            label { if {![regexp {^[A-Za-z0-9_]*$} $value]} { return "is not a label" } }
            file { if {![file isfile $value]} { return "is not a file" } }
            positive { if {![finite $value] || $value <= 0} { return "is not a positive number" } }
            capacitance { if {![finite $value] || $value < 0} { return "is not a capacitance" } }
            count { if {![regexp {^[1-9][0-9]*$} $value]} { return "is not a count" } }
            flag { if {$value ni {0 1}} { return "is not 0 or 1" } }
            sense { if {$value ni {positive_unate negative_unate}} { return "is not a unate sense" } }
            solver { if {$value ne "klu"} { return "is not a solver (klu)" } }
            words {
                if {[catch {llength $value} n] || $n == 0} { return "is not a list of names" }
                foreach w $value { if {[spec_fault word $w] ne ""} { return "is not a list of names" } }
            }
            static {
                if {[catch {dict size $value}]} { return "is not pins and levels" }
                foreach {p v} $value {
                    if {[spec_fault word $p] ne "" || $v ni {0 1}} { return "is not pins and levels" }
                }
            }
            times {
                if {[catch {llength $value} n] || $n == 0} { return "is not a list of times" }
                set last -Inf
                foreach t $value {
                    if {![finite $t] || $t <= $last} { return "is not a list of rising times" }
                    set last $t
                }
            }
            written {
                if {[catch {llength $value} n] || $n < 2 || ![regexp {^[A-Za-z0-9_.]+$} [lindex $value 0]]} {
                    return "is not a file name and nodes"
                }
                foreach w [lrange $value 1 end] { if {[spec_fault word $w] ne ""} { return "is not a file name and nodes" } }
            }
            default { error "deck: no field kind $kind" }
        }
        return ""
    }

    # Read a bench spec: dict of the once keywords' fields, and of lists of
    # the others' fields; paths taken from the spec's folder
    proc read_spec {path} {
        variable spec_grammar
        variable spec_optional
        variable spec_once
        variable spec_needed
        if {![file isfile $path]} { error "deck: no bench spec $path" }
        set f [open $path r]
        set lines [split [read $f] \n]
        close $f
        set folder [file dirname [file normalize $path]]
        set spec [dict create]
        set n 0
        foreach line $lines {
            incr n
            if {[regexp {^\s*(#.*)?$} $line]} { continue }
            set where "deck: $path:$n"
            if {[catch {llength $line} count] || $count < 1} { error "$where: '$line' is not a Tcl list" }
            set keyword [lindex $line 0]
            if {![dict exists $spec_grammar $keyword]} { error "$where: unknown keyword '$keyword'" }
            set fields [dict get $spec_grammar $keyword]
            set values [lrange $line 1 end]
            if {[llength $values] % 2} { error "$where: $keyword's fields do not pair as name and value" }
            set entry [dict create]
            foreach {name value} $values {
                if {![dict exists $fields $name]} { error "$where: $keyword has no field '$name'" }
                if {[dict exists $entry $name]} { error "$where: $keyword gives $name twice" }
                set kind [dict get $fields $name]
                if {$kind eq "file"} { set value [file join $folder $value] }
                set fault [spec_fault $kind $value]
                if {$fault ne ""} { error "$where: $keyword $name '$value' $fault" }
                dict set entry $name $value
            }
            set optional [expr {[dict exists $spec_optional $keyword] ? [dict get $spec_optional $keyword] : {}}]
            foreach name [dict keys $fields] {
                if {![dict exists $entry $name] && $name ni $optional} { error "$where: $keyword has no $name" }
            }
            if {$keyword in $spec_once} {
                if {[dict exists $spec $keyword]} { error "$where: a second $keyword line" }
                dict set spec $keyword $entry
            } else {
                dict lappend spec $keyword $entry
            }
        }
        foreach keyword $spec_needed {
            if {![dict exists $spec $keyword]} { error "deck: $path has no $keyword line" }
        }
        return $spec
    }

    # The spec's entries of KEYWORD, none when it gives none
    proc spec_list {spec keyword} {
        return [expr {[dict exists $spec $keyword] ? [dict get $spec $keyword] : {}}]
    }

    # One copy of a DUT: its pin on IN, its output on OUT, supplies on the
    # head's rails, VPWR on SUPPLY, static inputs tied to a rail; every port
    # must take one of these
    proc bench_instance {name dut pin static in out supply} {
        set nets [dict create VGND vgnd VNB vnb VPB vpb VPWR $supply [dict get $dut output] $out $pin $in]
        dict for {p v} $static { dict set nets $p [expr {$v ? "vpwr" : "vgnd"}] }
        set ports [dict get $dut ports]
        foreach p [dict keys $nets] {
            if {$p ni $ports} { error "deck: $name: [dict get $dut subckt] has no port $p" }
        }
        set words [lmap p $ports {
            if {![dict exists $nets $p]} { error "deck: $name: port $p of [dict get $dut subckt] takes no net" }
            dict get $nets $p
        }]
        return "X$name [join $words] [dict get $dut subckt]\n"
    }

    # A PWL source from LEVEL through edges whose 50% points lie at the
    # times AT, each of 20%-80% transition SLEW
    proc bench_pwl {name node level slew at vdd} {
        set unit [expr {$slew / ([shape_time 0.8] - [shape_time 0.2])}]
        set length [edge_length $slew]
        set points [list 0 [figure [expr {$level * $vdd}]]]
        set end 0
        foreach t $at {
            set start [expr {$t - [shape_time 0.5] * $unit}]
            if {$start <= $end} {
                error "deck: source $name: the edge at [figure $t] s starts at [figure $start] s, before [figure $end] s"
            }
            lappend points {*}[edge_points $start $slew $vdd [expr {!$level}]]
            set level [expr {!$level}]
            set end [expr {$start + $length}]
        }
        return "V$name $node 0 PWL([join $points])\n"
    }

    # The chain's times: the source rises from START and falls from START +
    # HALF; the half periods end at T1 and T2
    proc bench_times {spec} {
        if {![dict exists $spec window]} { error "deck: the spec has chains or probes but no window line" }
        set start [dict get $spec window start]
        set half [dict get $spec window half]
        return [list $start $half [expr {$start + $half}] [expr {$start + 2 * $half}]]
    }

    # PWL of a chain's or probe's source: one rising and one falling edge,
    # each starting at a half period's start
    proc bench_edges {what slew spec vdd} {
        lassign [bench_times $spec] start half t1
        set length [edge_length $slew]
        if {$length >= $half} {
            error "deck: $what: an edge of [figure $slew] s 20%-80% lasts [figure $length] s, not within the half period [figure $half] s"
        }
        set points [concat 0 0 [edge_points $start $slew $vdd 1] [edge_points $t1 $slew $vdd 0]]
        return "PWL([join $points])"
    }

    # Chain KEY: source -> pre (+wire) -> drv (+ DUT, fanout-1 copies,
    # wire) -> DUT (+ fanout copies, wire).  Both shaping copies have the
    # DUT's parity, so the DUT input rises first.  Returns lines and nodes
    proc bench_chain {c dut spec vdd} {
        set k [dict get $c key]
        set pin [dict get $c pin]
        set static [dict get $c static]
        set n [dict get $c fanout]
        set supply [expr {[dict get $c energy] ? "${k}vp" : "vpwr"}]
        set s "V${k}src ${k}src 0 [bench_edges "chain $k" [dict get $c slew] $spec $vdd]\n"
        append s [bench_instance ${k}pre $dut $pin $static ${k}src ${k}pre vpwr]
        append s [bench_instance ${k}drv $dut $pin $static ${k}pre ${k}in vpwr]
        append s [bench_instance ${k}dut $dut $pin $static ${k}in ${k}out $supply]
        set nodes [list ${k}src ${k}pre ${k}in ${k}out]
        for {set j 0} {$j < $n - 1} {incr j} {
            append s [bench_instance ${k}dm$j $dut $pin $static ${k}in ${k}dm$j vpwr]
            lappend nodes ${k}dm$j
        }
        for {set j 0} {$j < $n} {incr j} {
            append s [bench_instance ${k}ld$j $dut $pin $static ${k}out ${k}ld$j vpwr]
            lappend nodes ${k}ld$j
        }
        foreach node [list ${k}pre ${k}in ${k}out] {
            append s "C$node $node 0 [figure [dict get $c wire]]\n"
        }
        if {[dict get $c energy]} {
            append s "V${k}vp ${k}vp 0 $vdd\n"
            lappend nodes ${k}vp
        }
        return [list $s $nodes]
    }

    # Probe KEY: a copy whose pin SOURCE drives, loaded as the DUT is
    proc bench_probe {c dut source} {
        set k [dict get $c key]
        set pin [dict get $c pin]
        set static [dict get $c static]
        set s "V${k}pin ${k}pin 0 $source\n"
        append s [bench_instance ${k}probe $dut $pin $static ${k}pin ${k}pout vpwr]
        set nodes [list ${k}pin ${k}pout]
        for {set j 0} {$j < [dict get $c fanout]} {incr j} {
            append s [bench_instance ${k}pl$j $dut $pin $static ${k}pout ${k}pl$j vpwr]
            lappend nodes ${k}pl$j
        }
        append s "C${k}pout ${k}pout 0 [figure [dict get $c wire]]\n"
        return [list $s $nodes]
    }

    # A chain's measures, named LABEL KEY _ NAME: delays 50% to 50% (rise
    # and fall name the output edge), DUT input and output transitions
    # 20%-80%, the output at the end of each half period, and with energy
    # the charge from the DUT's own VPWR over each half period
    proc chain_meas {c label spec vdd} {
        lassign [bench_times $spec] start half t1 t2
        set k [dict get $c key]
        set m $label${k}_
        set half_vdd [expr {$vdd / 2.0}]
        set lo [expr {0.2 * $vdd}]
        set hi [expr {0.8 * $vdd}]
        set negative [expr {[dict get $c sense] eq "negative_unate"}]
        set cause_rise [expr {$negative ? "FALL" : "RISE"}]
        set cause_fall [expr {$negative ? "RISE" : "FALL"}]
        set s "meas tran ${m}tr TRIG v(${k}in) VAL=$half_vdd $cause_rise=1 TARG v(${k}out) VAL=$half_vdd RISE=1\n"
        append s "meas tran ${m}tf TRIG v(${k}in) VAL=$half_vdd $cause_fall=1 TARG v(${k}out) VAL=$half_vdd FALL=1\n"
        append s [slew_meas ${m}sir ${k}in RISE $lo $hi]
        append s [slew_meas ${m}sif ${k}in FALL $lo $hi]
        append s [slew_meas ${m}sor ${k}out RISE $lo $hi]
        append s [slew_meas ${m}sof ${k}out FALL $lo $hi]
        append s "meas tran ${m}v1 FIND v(${k}out) AT=[figure [expr {$t1 - 0.01 * $half}]]\n"
        append s "meas tran ${m}v2 FIND v(${k}out) AT=[figure [expr {$t2 - 0.01 * $half}]]\n"
        if {[dict get $c energy]} {
            append s "meas tran ${m}e1 INTEG i(v${k}vp) FROM=[figure $start] TO=[figure $t1]\n"
            append s "meas tran ${m}e2 INTEG i(v${k}vp) FROM=[figure $t1] TO=[figure $t2]\n"
        }
        return $s
    }

    # A probe's measures: the charge from its source over each half period
    # and its output at the end of each
    proc probe_meas {c label spec} {
        lassign [bench_times $spec] start half t1 t2
        set k [dict get $c key]
        set m $label${k}_
        set s "meas tran ${m}c1 INTEG i(v${k}pin) FROM=[figure $start] TO=[figure $t1]\n"
        append s "meas tran ${m}c2 INTEG i(v${k}pin) FROM=[figure $t1] TO=[figure $t2]\n"
        append s "meas tran ${m}p1 FIND v(${k}pout) AT=[figure [expr {$t1 - 0.01 * $half}]]\n"
        append s "meas tran ${m}p2 FIND v(${k}pout) AT=[figure [expr {$t2 - 0.01 * $half}]]\n"
        return $s
    }

    # Bench deck of a spec: the characteriser's head on the spec's netlist
    # (the kit's models, or the spec's), the spec's sources, chains and
    # probes, then each run with its measures
    proc bench_deck {spec options} {
        set corner [corner [dict get $spec corner name] [dict get $options limits]]
        set vdd [dict get $corner vdd]
        if {[dict get $spec vdd volts] != $vdd} {
            error "deck: the spec's vdd [dict get $spec vdd volts] is not [dict get $spec corner name]'s $vdd"
        }
        set lib [expr {[dict exists $spec models] ? [dict get $spec models path] : [models [dict get $options kit]]}]
        set s [head [dict get $spec title text] $corner $lib [dict get $spec netlist path]]
        # Solve with KLU where the spec asks: a study's sweep deck holds
        # over a thousand cell copies, and ngspice's default solver takes
        # 1.6 times as long on them
        if {[dict exists $spec solver]} { append s ".option [dict get $spec solver name]\n" }

        # Name every node once, so that no two parts of the deck join
        set owner [dict create vgnd supplies vnb supplies vpb supplies vpwr supplies]
        set parts {}
        foreach source [spec_list $spec source] {
            set name [dict get $source name]
            append s [bench_pwl $name [dict get $source node] [dict get $source level] \
                          [dict get $source slew] [dict get $source at] $vdd]
            lappend parts "source $name" [list [dict get $source node]]
        }
        set duts [dict create]
        foreach dut [spec_list $spec dut] {
            if {[dict exists $duts [dict get $dut tag]]} { error "deck: a second dut [dict get $dut tag]" }
            dict set duts [dict get $dut tag] $dut
        }
        foreach kind {chain pin ac} {
            foreach c [spec_list $spec $kind] {
                set tag [dict get $c dut]
                if {![dict exists $duts $tag]} { error "deck: $kind [dict get $c key] names no dut $tag" }
                set dut [dict get $duts $tag]
                switch -- $kind {
                    chain { lassign [bench_chain $c $dut $spec $vdd] text nodes }
                    pin {
                        set source [bench_edges "pin [dict get $c key]" [dict get $c slew] $spec $vdd]
                        lassign [bench_probe $c $dut $source] text nodes
                    }
                    ac { lassign [bench_probe $c $dut "DC 0 AC 1"] text nodes }
                }
                append s $text
                lappend parts "$kind [dict get $c key]" $nodes
            }
        }
        foreach {part nodes} $parts {
            foreach node $nodes {
                set node [string tolower $node]
                if {[dict exists $owner $node]} { error "deck: $part and [dict get $owner $node] both name node $node" }
                dict set owner $node $part
            }
        }

        # Run each transient, then its measures, each name led by the run's label
        append s ".control\nset num_threads=1\n"
        set labels {}
        foreach run [spec_list $spec run] {
            set label [expr {[dict exists $run label] ? [dict get $run label] : ""}]
            if {$label in $labels} { error "deck: a second run labelled '$label'" }
            lappend labels $label
            set step [figure [dict get $run step]]
            set stop [dict get $run stop]
            if {[llength [spec_list $spec chain]] || [llength [spec_list $spec pin]]} {
                set t2 [lindex [bench_times $spec] 3]
                if {$stop < $t2} { error "deck: run '$label' stops at [figure $stop] s, before the window ends at [figure $t2] s" }
            }
            append s "tran $step [figure $stop] 0 $step\n"
            foreach c [spec_list $spec chain] { append s [chain_meas $c $label $spec $vdd] }
            foreach c [spec_list $spec pin] { append s [probe_meas $c $label $spec] }
            if {[dict exists $run write]} {
                set written [dict get $run write]
                append s "set wr_singlescale\nset wr_vecnames\n"
                append s "wrdata [lindex $written 0] [join [lmap node [lrange $written 1 end] { string cat v( $node ) }]]\n"
            }
        }
        foreach line [spec_list $spec control] { append s "[dict get $line line]\n" }
        append s "rusage all\nquit\n.endc\n.end\n"
        return $s
    }
}

# Write a deck from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh char/deck.tcl scale CORNER FOLDER ?options? | cell CELL CORNER FOLDER -scale FILE ?options? | bench SPEC OUT ?options?"
    if {[catch {
        switch -- [lindex $argv 0] {
            scale {
                lassign $argv - corner folder
                if {$folder eq ""} { error $usage }
                set o [deck::options [lrange $argv 3 end]]
                deck::write [file join $folder scale.sp] [deck::scale_deck $corner [dict get $o window] $o]
                puts "deck: wrote [file join $folder scale.sp]"
            }
            cell {
                lassign $argv - cell corner folder
                if {$folder eq ""} { error $usage }
                set o [deck::options [lrange $argv 4 end]]
                deck::write [file join $folder $cell.sp] [deck::cell_deck $cell $corner $o]
                puts "deck: wrote [file join $folder $cell.sp]"
            }
            bench {
                lassign $argv - spec out
                if {$out eq ""} { error $usage }
                set o [deck::options [lrange $argv 3 end]]
                deck::write $out [deck::bench_deck [deck::read_spec $spec] $o]
                puts "deck: wrote $out"
            }
            default { error $usage }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
