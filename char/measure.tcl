# Characterisation reader

source [file join [file dirname [info script]] deck.tcl]

namespace eval measure {
    # Fields of each line the decks print, in order
    variable fields
    array set fields {
        SCALE {fall rise fall_slew rise_slew fo1_fall_slew fo1_rise_slew drive_rise_slew drive_fall_slew
               low_end high_end}
        POINT {arc side slew load window delay1 delay2 slew1 slew2 supply1 supply2
               well1 well2 charge1 charge2 end1 end2}
    }
    # The pin-load bench's line: the gates' driver, then each capacitor of
    # the sweep with its driver's delays and levels
    set fields(PINLOAD) {pin side gate_rise gate_fall gate_low gate_high}
    for {set k 1} {$k <= [llength $deck::sweep_factors]} {incr k} {
        lappend fields(PINLOAD) cap$k rise$k fall$k low$k high$k
    }
    # A flop's lines: each leakage state with Q; each CLK slew and load;
    # the clock's own pulse at each slew; each setup or hold trial
    set fields(FLOPLEAK) {state power q}
    set fields(FLOP) {slew load window_rise delay_rise slew_rise window_fall delay_fall slew_fall end_load}
    foreach name {q_rise q_fall d_rise d_fall fall} {
        lappend fields(FLOP) window_$name supply_$name well_$name charge_$name end_$name
    }
    set fields(CLOCK) {slew}
    foreach name {clock_rise clock_fall} {
        lappend fields(CLOCK) window_$name supply_$name well_$name charge_$name end_$name
    }
    set fields(TRIAL) {key captured clk d q init final}
    # Share of the swing within which an output counts as settled
    variable settled 0.05

    proc finite {x} { return [deck::finite $x] }

    # Lines of a log that the decks print: {KIND {key value ...}} each
    proc lines {log where} {
        variable fields
        if {![file isfile $log]} { error "measure: $where: no output $log" }
        set f [open $log r]
        set text [read $f]
        close $f
        set out {}
        foreach line [split $text \n] {
            set kind [lindex [split [string trim $line]] 0]
            switch -- $kind {
                GRID {
                    if {![regexp {^GRID slews (.+) loads (.+) fo4_ns (\S+) vdd (\S+)$} [string trim $line] -> s l fo4 vdd]} {
                        error "measure: $where: unparsed line '$line'"
                    }
                    lappend out [list GRID [dict create slews $s loads $l fo4_ns $fo4 vdd $vdd]]
                }
                LEAK {
                    # Keep the line's end: a failed op leaves the power empty
                    if {![regexp {^\s*LEAK (\S+) ?(\S*)\s*$} $line -> state power]} {
                        error "measure: $where: unparsed line '$line'"
                    }
                    if {![finite $power]} {
                        error "measure: $where: leakage of state $state is '$power', not a number (failed op)"
                    }
                    lappend out [list LEAK [dict create state $state power $power]]
                }
                ARC {
                    if {![regexp {^ARC \d+ of \d+: \S+ to \S+, side \S+$} [string trim $line]]} {
                        error "measure: $where: unparsed line '$line'"
                    }
                }
                PINS {
                    if {![regexp {^PINS \d+ of \d+: pin \S+, side \S+$} [string trim $line]]} {
                        error "measure: $where: unparsed line '$line'"
                    }
                }
                SCALE - POINT - PINLOAD - FLOPLEAK - FLOP - CLOCK - TRIAL {
                    lappend out [list $kind [fields_of $kind $line $where]]
                }
            }
        }
        return $out
    }

    # Split "KIND key value key value ..." where a failed meas leaves an
    # empty value, so keys are matched by position
    proc fields_of {kind line where} {
        variable fields
        set words [lrange [regexp -all -inline {\S+} $line] 1 end]
        set names $fields($kind)
        set d [dict create]
        set k 0
        set n [llength $words]
        foreach name $names {
            if {$k >= $n || [lindex $words $k] ne $name} {
                error "measure: $where: unparsed line '$line' (expected '$name')"
            }
            incr k
            set value ""
            if {$k < $n && [lindex $words $k] ni $names} {
                set value [lindex $words $k]
                incr k
            }
            dict set d $name $value
        }
        if {$k != $n} { error "measure: $where: unparsed line '$line' (extra words)" }
        return $d
    }

    proc number {d key where} {
        set v [dict get $d $key]
        if {![finite $v]} {
            error "measure: $where: $key is '$v', not a finite number (a failed meas)"
        }
        return $v
    }

    # Scale figures from the scale deck's output: dict with fo4_ns etc.,
    # or an error when an edge is missing or the window was too short;
    # INV names the reference inverter in the messages
    proc scale {corner log vdd {inv ag_inv_1}} {
        variable settled
        set where "$inv scale at $corner"
        set found {}
        foreach item [lines $log $where] {
            if {[lindex $item 0] eq "SCALE"} { lappend found [lindex $item 1] }
        }
        if {[llength $found] != 1} {
            error "measure: $where: [llength $found] SCALE lines in $log, not 1"
        }
        set d [lindex $found 0]
        set out [dict create]
        foreach key {fall rise fall_slew rise_slew fo1_fall_slew fo1_rise_slew drive_rise_slew drive_fall_slew} {
            set v [number $d $key $where]
            if {$v <= 0} { error "measure: $where: $key is $v, not positive" }
            dict set out ${key}_ns [format %.6g [expr {$v * 1e9}]]
        }
        if {[number $d low_end $where] > $settled * $vdd
                || [number $d high_end $where] < (1 - $settled) * $vdd} {
            error "measure: $where: the output did not settle within the window"
        }
        dict set out fo4_ns [format %.6g [expr {max([dict get $out fall_ns], [dict get $out rise_ns])}]]
        return $out
    }

    # Tables of one cell at one corner from its deck's output, as the data
    # file holds them
    proc cell {cell corner log scale_file options} {
        variable settled
        set where "$cell at $corner"
        set c [deck::corner $corner [dict get $options limits]]
        set vdd [dict get $c vdd]
        set scale [deck::read_scale $scale_file]
        set slews [deck::slews [dict get $scale fo4_ns]]
        set loads $deck::loads
        set grid ""
        set leak [dict create]
        set points [dict create]
        foreach item [lines $log $where] {
            lassign $item kind d
            switch -- $kind {
                GRID { set grid $d }
                LEAK {
                    set state [dict get $d state]
                    if {[dict exists $leak $state]} { error "measure: $where: leakage of $state twice" }
                    dict set leak $state [dict get $d power]
                }
                POINT {
                    set key [list [dict get $d arc] [dict get $d side] [dict get $d slew] [dict get $d load]]
                    if {[dict exists $points $key]} { error "measure: $where: point $key twice" }
                    dict set points $key $d
                }
                SCALE { error "measure: $where: a SCALE line in a cell's output" }
            }
        }
        if {$grid eq ""} { error "measure: $where: no GRID line in $log" }
        if {[dict get $grid slews] ne $slews || [dict get $grid loads] ne $loads} {
            error "measure: $where: the deck's grid differs from the scale file's"
        }
        if {[dict get $grid fo4_ns] ne [dict get $scale fo4_ns]} {
            error "measure: $where: the deck's GRID fo4_ns [dict get $grid fo4_ns] differs from the scale file's [dict get $scale fo4_ns]"
        }
        if {![finite [dict get $grid vdd]] || [dict get $grid vdd] != $vdd} {
            error "measure: $where: the deck's GRID vdd [dict get $grid vdd] differs from the corner's $vdd V"
        }

        # Leakage of every input state, nW
        set leakage {}
        foreach state [cells::states $cell] {
            set label [deck::state_label $state]
            if {![dict exists $leak $label]} { error "measure: $where: no leakage for state $label" }
            lappend leakage [dict create state $state power [format %.6g [expr {[dict get $leak $label] * 1e9}]]]
        }

        # Arcs: every side state, slew and load must be there
        set arcs {}
        set capacitance {}
        set arc_index 0
        lassign $deck::capacitance_point cap_i cap_j
        foreach arc [cells::arcs $cell] {
            incr arc_index
            set positive [expr {[dict get $arc sense] eq "positive_unate"}]
            set entries {}
            foreach side [dict get $arc sides] {
                set side_label [expr {[dict size $side] ? [deck::state_label $side] : "none"}]
                set before [deck::state_label [dict merge $side [dict create [dict get $arc pin] 0]]]
                set after [deck::state_label [dict merge $side [dict create [dict get $arc pin] 1]]]
                set tables [dict create]
                foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                    dict set tables $t {}
                }
                for {set i 1} {$i <= 7} {incr i} {
                    set rows [dict create]
                    for {set j 1} {$j <= 7} {incr j} {
                        set key [list $arc_index $side_label $i $j]
                        set at "point arc $arc_index ([dict get $arc pin] [dict get $arc sense]) side $side_label slew $i load $j"
                        if {![dict exists $points $key]} { error "measure: $where: missing $at" }
                        set d [dict get $points $key]
                        set load [lindex $loads [expr {$j - 1}]]
                        set figures [point $d $vdd $load $positive \
                            [leak_of $leak [sort_label $before $cell]] \
                            [leak_of $leak [sort_label $after $cell]] "$where: $at"]
                        foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                            dict lappend rows $t [dict get $figures $t]
                        }
                        if {$i == $cap_i && $j == $cap_j} {
                            lappend capacitance [dict create pin [dict get $arc pin] side $side \
                                rise [dict get $figures rise_capacitance] fall [dict get $figures fall_capacitance]]
                        }
                    }
                    foreach t [dict keys $rows] { dict lappend tables $t [dict get $rows $t] }
                }
                lappend entries [dict merge [dict create side $side] $tables]
            }
            lappend arcs [dict create pin [dict get $arc pin] out [dict get $arc out] \
                sense [dict get $arc sense] when [dict get $arc when] points $entries]
        }
        # Points that no arc asked for mean the deck and reader disagree
        set expected 0
        foreach arc [cells::arcs $cell] { incr expected [expr {[llength [dict get $arc sides]] * 49}] }
        if {[dict size $points] != $expected} {
            error "measure: $where: [dict size $points] points in $log, expected $expected"
        }
        return [dict create cell $cell corner $corner process [dict get $c process] vdd $vdd \
            temp [dict get $c temp] fo4_ns [dict get $scale fo4_ns] slews $slews loads $loads \
            waveform $deck::waveform \
            capacitance $capacitance leakage $leakage arcs $arcs]
    }

    # The pin-load bench's log read into DATA, a cell's data from its
    # deck's log: each capacitance entry gains its delay-equivalent figures
    # (delay_rise, delay_fall, pF a pin), and pin_loads holds the benches'
    # delays
    proc pin_loads {cell corner data log options} {
        variable settled
        set where "$cell at $corner: pin loads"
        set vdd [dict get $data vdd]
        set benches [dict create]
        foreach item [lines $log $where] {
            lassign $item kind d
            if {$kind ne "PINLOAD"} { error "measure: $where: a $kind line in the pin-load bench's output" }
            set key [list [dict get $d pin] [dict get $d side]]
            if {[dict exists $benches $key]} { error "measure: $where: pin $key twice" }
            dict set benches $key $d
        }
        set entries {}
        set records {}
        foreach entry [dict get $data capacitance] {
            set pin [dict get $entry pin]
            set side [dict get $entry side]
            set key [list $pin [deck::side_label $side]]
            set at "$where: pin $pin side [deck::side_label $side]"
            if {![dict exists $benches $key]} { error "measure: $at: no PINLOAD line" }
            set d [dict get $benches $key]
            dict unset benches $key
            # Each driver's output settled low after the input's rise and
            # high after its fall
            set names {gate}
            for {set k 1} {$k <= [llength $deck::sweep_factors]} {incr k} { lappend names $k }
            foreach name $names {
                set low [number $d [expr {$name eq "gate" ? "gate_low" : "low$name"}] $at]
                set high [number $d [expr {$name eq "gate" ? "gate_high" : "high$name"}] $at]
                if {$low > $settled * $vdd || $high < (1 - $settled) * $vdd} {
                    set what [expr {$name eq "gate" ? "the gates' driver" : "sweep point $name's driver"}]
                    error "measure: $at: $what did not settle (ends $low V, $high V)"
                }
            }
            # The capacitors must be the ones the deck centres on this data
            set want [deck::sweep [dict get $data capacitance] $pin $side $cell]
            set caps {}
            foreach c $want k [lrange $names 1 end] {
                set x [number $d cap$k $at]
                if {abs($x - $c) > 1e-5 * $c} {
                    error "measure: $at: sweep capacitor $k is $x pF; the deck's sweep on this data is $c pF"
                }
                lappend caps $x
            }
            foreach edge {rise fall} {
                set sweep [lmap c $caps k [lrange $names 1 end] { list $c [expr {[number $d $edge$k $at] * 1e9}] }]
                set gate [expr {[number $d gate_$edge $at] * 1e9}]
                set c [equivalent $gate $sweep "$at $edge"]
                dict set entry delay_$edge [figure [expr {$c / $deck::fanout}]]
                lappend records [dict create pin $pin side $side edge $edge gate_ns [figure $gate] \
                    sweep [lmap point $sweep { lmap x $point { figure $x } }]]
            }
            lappend entries $entry
        }
        if {[dict size $benches]} {
            error "measure: $where: a PINLOAD line of pin [lindex [dict keys $benches] 0], which no capacitance entry has"
        }
        dict set data capacitance $entries
        dict set data pin_loads $records
        return $data
    }

    # The linear capacitor whose delay equals GATE, straight between the
    # two points of SWEEP ({capacitance delay} pairs, capacitance rising)
    # that bracket it.  Fails when a point is not a number, when the
    # delays do not rise with the load, or when GATE lies outside them.
    proc equivalent {gate sweep where} {
        if {![finite $gate] || $gate <= 0} { error "measure: $where: the gates' delay is '$gate', not a positive number" }
        if {[llength $sweep] < 2} { error "measure: $where: a sweep of [llength $sweep] points, not two or more" }
        set last {}
        foreach point $sweep {
            if {[llength $point] != 2 || ![finite [lindex $point 0]] || ![finite [lindex $point 1]]} {
                error "measure: $where: sweep point '$point' is not a capacitance and a delay"
            }
            lassign $point c t
            if {$c <= 0 || $t <= 0} { error "measure: $where: sweep point '$point' is not positive" }
            if {$last ne ""} {
                if {$c <= [lindex $last 0]} {
                    error "measure: $where: the sweep's capacitance $c does not rise from [lindex $last 0]"
                }
                if {$t <= [lindex $last 1]} {
                    error "measure: $where: the sweep's delay $t at $c does not rise from [lindex $last 1] at [lindex $last 0]"
                }
            }
            set last $point
        }
        set first [lindex $sweep 0 1]
        if {$gate < $first || $gate > [lindex $sweep end 1]} {
            error "measure: $where: the gates' delay $gate lies outside the sweep's $first to [lindex $sweep end 1]"
        }
        foreach a [lrange $sweep 0 end-1] b [lrange $sweep 1 end] {
            lassign $a ca ta
            lassign $b cb tb
            if {$gate <= $tb} { return [expr {$ca + ($cb - $ca) * ($gate - $ta) / ($tb - $ta)}] }
        }
    }

    # A state label in the cell's pin order (A0B1)
    proc sort_label {label cell} {
        set s ""
        foreach p [cells::get $cell inputs] {
            if {![regexp "${p}(\[01\])" $label -> v]} { error "measure: no $p in state $label" }
            append s $p$v
        }
        return $s
    }

    proc leak_of {leak label} {
        if {![dict exists $leak $label]} { error "measure: no leakage for state $label" }
        return [dict get $leak $label]
    }

    # One point's figures in Liberty units: delays and transitions in ns,
    # energies in pJ, capacitances in pF.  Edge 1 follows the input's rise,
    # edge 2 its fall.
    proc point {d vdd load positive leak_before leak_after where} {
        variable settled
        foreach key {window delay1 delay2 slew1 slew2 supply1 supply2 well1 well2 charge1 charge2 end1 end2} {
            set $key [number $d $key $where]
        }
        foreach key {delay1 delay2 slew1 slew2} {
            if {[set $key] <= 0} { error "measure: $where: $key is [set $key], not positive" }
        }
        # Check that each edge settled at the right rail
        set high [expr {(1 - $settled) * $vdd}]
        set low [expr {$settled * $vdd}]
        if {$positive} {
            set ok [expr {$end1 >= $high && $end2 <= $low}]
        } else {
            set ok [expr {$end1 <= $low && $end2 >= $high}]
        }
        if {!$ok} { error "measure: $where: the output did not settle (ends $end1 V, $end2 V)" }
        set cv2 [expr {$load * 1e-12 * $vdd * $vdd}]
        # Energy delivered by VPWR and VPB, less leakage over the window
        set energy1 [expr {-$vdd * ($supply1 + $well1) - $leak_after * $window}]
        set energy2 [expr {-$vdd * ($supply2 + $well2) - $leak_before * $window}]
        if {$positive} {
            set energy1 [expr {$energy1 - $cv2}]
        } else {
            set energy2 [expr {$energy2 - $cv2}]
        }
        set c_rise [expr {-$charge1 / $vdd}]
        set c_fall [expr {$charge2 / $vdd}]
        if {$c_rise <= 0 || $c_fall <= 0} {
            error "measure: $where: input charge has the wrong sign ($charge1, $charge2 C)"
        }
        set r [dict create rise_capacitance [figure [expr {$c_rise * 1e12}]] fall_capacitance [figure [expr {$c_fall * 1e12}]]]
        # Name the edges: after the input's rise the output rises on a
        # positive arc and falls on a negative one
        lassign [expr {$positive ? {rise fall} : {fall rise}}] first second
        foreach edge [list $first $second] k {1 2} {
            dict set r cell_$edge [figure [expr {[set delay$k] * 1e9}]]
            dict set r ${edge}_transition [figure [expr {[set slew$k] * 1e9}]]
            dict set r ${edge}_power [figure [expr {[set energy$k] * 1e12}]]
        }
        return $r
    }

    # Share of VDD below which a flop's Q reads 0 and above 1 less which
    # it reads 1; between, it is undecided
    variable decided 0.1
    # Setup and hold criterion: CLK-to-Q grown by at most this share over
    # its value with D steady
    variable growth 0.10

    # A flop's Q as a logic value; an undecided one fails
    proc logic {volts vdd where} {
        variable decided
        if {![finite $volts]} { error "measure: $where: Q is '$volts', not a number (a failed meas)" }
        if {$volts < $decided * $vdd} { return 0 }
        if {$volts > (1 - $decided) * $vdd} { return 1 }
        error "measure: $where: Q is undecided at [format %.0f [expr {$volts * 1e3}]] mV"
    }

    # CLK-to-Q TCQ has grown by at most the criterion over REFERENCE
    proc within_growth {tcq reference} {
        variable growth
        return [expr {$tcq <= $reference * (1 + $growth)}]
    }

    # A flop's figures at one corner from its deck's output, as the data
    # file holds them: leakage of each state of CLK, D and Q, the CLK-to-Q
    # tables (energies less the clock's own pulse, which the clock pin
    # books), the clock's and D's energy by slew, and the charge over
    # swing of both pins at the capacitance point
    proc flop {cell corner log scale_file options} {
        variable settled
        set where "$cell at $corner"
        set c [deck::corner $corner [dict get $options limits]]
        set vdd [dict get $c vdd]
        set scale [deck::read_scale $scale_file]
        set slews [deck::slews [dict get $scale fo4_ns]]
        set loads $deck::loads
        set clock [cells::get $cell clock]
        set data [cells::get $cell next_state]
        set grid ""
        set leak [dict create]
        set points [dict create]
        set pulses [dict create]
        foreach item [lines $log $where] {
            lassign $item kind d
            switch -- $kind {
                GRID { set grid $d }
                FLOPLEAK {
                    set state [dict get $d state]
                    if {[dict exists $leak $state]} { error "measure: $where: leakage of $state twice" }
                    dict set leak $state $d
                }
                FLOP {
                    set key [list [dict get $d slew] [dict get $d load]]
                    if {[dict exists $points $key]} { error "measure: $where: point slew [dict get $d slew] load [dict get $d load] twice" }
                    dict set points $key $d
                }
                CLOCK {
                    if {[dict exists $pulses [dict get $d slew]]} { error "measure: $where: clock pulse at slew [dict get $d slew] twice" }
                    dict set pulses [dict get $d slew] $d
                }
                default { error "measure: $where: a $kind line in a flop's output" }
            }
        }
        if {$grid eq ""} { error "measure: $where: no GRID line in $log" }
        if {[dict get $grid slews] ne $slews || [dict get $grid loads] ne $loads
                || [dict get $grid fo4_ns] ne [dict get $scale fo4_ns]} {
            error "measure: $where: the deck's grid differs from the scale file's"
        }
        if {![finite [dict get $grid vdd]] || [dict get $grid vdd] != $vdd} {
            error "measure: $where: the deck's GRID vdd [dict get $grid vdd] differs from the corner's $vdd V"
        }

        # Leakage of each state, W, with Q settled at the state's value
        set watts [dict create]
        set leakage {}
        foreach q {0 1} {
            foreach state [cells::states $cell] {
                set full [dict merge $state [dict create Q $q]]
                set label [deck::state_label $full]
                if {![dict exists $leak $label]} { error "measure: $where: no leakage for state $label" }
                set d [dict get $leak $label]
                set power [number $d power "$where: leakage $label"]
                set level [number $d q "$where: leakage $label"]
                if {abs($level - $q * $vdd) > $settled * $vdd} {
                    error "measure: $where: leakage $label: Q is at $level V, not at its state"
                }
                dict set watts $label $power
                lappend leakage [dict create state $full power [figure [expr {$power * 1e9}]]]
            }
        }
        if {[dict size $leak] != 8} { error "measure: $where: [dict size $leak] leakage states, not 8" }

        # Energy of a window, pJ: from VPWR and VPB, less leakage in the
        # state it ends in
        set energy {{d name after where} {
            upvar vdd vdd watts watts
            set supply [measure::number $d supply_$name $where]
            set well [measure::number $d well_$name $where]
            set window [measure::number $d window_$name $where]
            return [expr {(-$vdd * ($supply + $well) - [dict get $watts $after] * $window) * 1e12}]
        }}
        # The clock's own pulse at each slew, D and Q low
        set clock_power [dict create rise {} fall {}]
        for {set i 1} {$i <= 7} {incr i} {
            set at "$where: clock pulse at slew $i"
            if {![dict exists $pulses $i]} { error "measure: $at: missing" }
            set d [dict get $pulses $i]
            foreach name {clock_rise clock_fall} {
                if {[number $d end_$name $at] > $settled * $vdd} { error "measure: $at: Q did not stay low ($name)" }
            }
            dict lappend clock_power rise [figure [apply $energy $d clock_rise CLK1D0Q0 $at]]
            dict lappend clock_power fall [figure [apply $energy $d clock_fall CLK0D0Q0 $at]]
        }
        if {[dict size $pulses] != 7} { error "measure: $where: [dict size $pulses] clock pulses, not 7" }

        # CLK-to-Q at every slew and load
        set tables [dict create]
        foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { dict set tables $t {} }
        set d_power [dict create rise {} fall {}]
        lassign $deck::capacitance_point cap_i cap_j
        set capacitance {}
        for {set i 1} {$i <= 7} {incr i} {
            set rows [dict create]
            for {set j 1} {$j <= 7} {incr j} {
                set at "$where: point slew $i load $j"
                if {![dict exists $points [list $i $j]]} { error "measure: $at: missing" }
                set d [dict get $points [list $i $j]]
                # Q settles low after the first clock, stays low after D
                # rises, goes high, stays high after the clock falls and
                # after D falls, then goes low
                foreach {name level} {load 0 d_rise 0 q_rise 1 fall 1 d_fall 1 q_fall 0} {
                    set v [number $d end_$name $at]
                    if {abs($v - $level * $vdd) > $settled * $vdd} {
                        error "measure: $at: Q did not settle at $level after $name (ends $v V)"
                    }
                }
                foreach key {delay_rise delay_fall slew_rise slew_fall} {
                    if {[number $d $key $at] <= 0} { error "measure: $at: $key is [dict get $d $key], not positive" }
                }
                set load [lindex $loads [expr {$j - 1}]]
                set cv2 [expr {$load * $vdd * $vdd}]
                set pulse [lindex [dict get $clock_power rise] [expr {$i - 1}]]
                dict lappend rows cell_rise [figure [expr {[dict get $d delay_rise] * 1e9}]]
                dict lappend rows cell_fall [figure [expr {[dict get $d delay_fall] * 1e9}]]
                dict lappend rows rise_transition [figure [expr {[dict get $d slew_rise] * 1e9}]]
                dict lappend rows fall_transition [figure [expr {[dict get $d slew_fall] * 1e9}]]
                dict lappend rows rise_power [figure [expr {[apply $energy $d q_rise CLK1D1Q1 $at] - $cv2 - $pulse}]]
                dict lappend rows fall_power [figure [expr {[apply $energy $d q_fall CLK1D0Q0 $at] - $pulse}]]
                if {$j == 1} {
                    dict lappend d_power rise [figure [apply $energy $d d_rise CLK0D1Q0 $at]]
                    dict lappend d_power fall [figure [apply $energy $d d_fall CLK0D0Q1 $at]]
                }
                if {$i == $cap_i && $j == $cap_j} {
                    set charges {}
                    foreach {pin rise fall} [list $clock q_rise fall $data d_rise d_fall] {
                        set r [expr {-[number $d charge_$rise $at] / $vdd * 1e12}]
                        set f [expr {[number $d charge_$fall $at] / $vdd * 1e12}]
                        if {$r <= 0 || $f <= 0} { error "measure: $at: the charge of $pin has the wrong sign" }
                        lappend charges $pin [figure $r] [figure $f]
                    }
                    lassign $charges - clock_rise clock_fall - data_rise data_fall
                    lappend capacitance [dict create pin $clock side [dict create $data 0] rise $clock_rise fall $clock_fall] \
                        [dict create pin $data side [dict create $clock 0] rise $data_rise fall $data_fall]
                }
            }
            foreach t [dict keys $rows] { dict lappend tables $t [dict get $rows $t] }
        }
        if {[dict size $points] != 49} { error "measure: $where: [dict size $points] points in $log, expected 49" }
        return [dict create cell $cell corner $corner process [dict get $c process] vdd $vdd \
            temp [dict get $c temp] fo4_ns [dict get $scale fo4_ns] slews $slews loads $loads \
            waveform $deck::waveform capacitance $capacitance leakage $leakage kind sequential \
            clock_to_q $tables clock_power $clock_power d_power $d_power]
    }

    # Trials of a setup and hold deck's output: dict of key and fields
    proc trials {log where} {
        set out [dict create]
        foreach item [lines $log $where] {
            lassign $item kind d
            if {$kind ne "TRIAL"} { error "measure: $where: a $kind line in a trial deck's output" }
            set key [dict get $d key]
            if {[dict exists $out $key]} { error "measure: $where: trial $key twice" }
            dict set out $key $d
        }
        return $out
    }

    # Judge one trial: {holds record}.  The clock must have loaded Q with
    # the other value first, and Q must end decided; a Q that ends at the
    # old value fails the criterion.  CRITERION: wrong (the value is
    # captured) or growth (and CLK-to-Q within the growth over REFERENCE,
    # ns).  The record: CLK-to-Q and D's 50% point after the clock's, ns.
    proc judge {trial vdd criterion reference where} {
        set captured [dict get $trial captured]
        if {$captured ni {0 1}} { error "measure: $where: captured is '$captured', not 0 or 1" }
        if {[logic [dict get $trial init] $vdd "$where, before the capture"] == $captured} {
            error "measure: $where: the first clock did not load Q with [expr {!$captured}]"
        }
        # A Q still undecided at the end has captured nothing, by the
        # wrong-value search's definition: that search closes in on the
        # metastable point, where Q can take longer than any window.  The
        # Liberty's search fails the run on it.
        variable decided
        set final [dict get $trial final]
        if {$criterion eq "wrong" && [finite $final] && $final >= $decided * $vdd && $final <= (1 - $decided) * $vdd} {
            return [list 0 {}]
        }
        if {[logic [dict get $trial final] $vdd "$where, at the end"] != $captured} {
            return [list 0 {}]
        }
        foreach key {clk q d} { number $trial $key $where }
        set tcq [expr {([dict get $trial q] - [dict get $trial clk]) * 1e9}]
        if {$tcq <= 0} { error "measure: $where: Q's last crossing comes [figure $tcq] ns after the clock's" }
        set record [dict create tcq [figure $tcq] d_after_clk [figure [expr {([dict get $trial d] - [dict get $trial clk]) * 1e9}]]]
        switch -- $criterion {
            wrong { return [list 1 $record] }
            growth { return [list [within_growth $tcq $reference] $record] }
            default { error "measure: no criterion $criterion" }
        }
    }

    proc figure {x} { return [format %.6g $x] }

    # Write a data file: one key and value a line
    proc write_data {path d} {
        file mkdir [file dirname $path]
        set f [open $path w]
        dict for {k v} $d { puts $f [list $k $v] }
        close $f
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            cell {
                # Read the pin-load bench's log beside the deck's
                lassign $argv - cell corner log out
                set o [deck::options [lrange $argv 5 end]]
                set d [measure::cell $cell $corner $log [dict get $o scale] $o]
                set pins [file join [file dirname $log] [file rootname [deck::pins_name $cell]].log]
                measure::write_data $out [measure::pin_loads $cell $corner $d $pins $o]
            }
            scale {
                lassign $argv - corner log out
                set o [deck::options [lrange $argv 4 end]]
                set c [deck::corner $corner [dict get $o limits]]
                set d [measure::scale $corner $log [dict get $c vdd] \
                           [cells::family_get [dict get $o family] reference]]
                set f [open $out w]
                dict for {k v} $d { puts $f "$k $v" }
                close $f
            }
            default { error "usage: tclsh char/measure.tcl cell CELL CORNER LOG OUT ?options? | scale CORNER LOG OUT ?options?" }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
