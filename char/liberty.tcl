# Liberty writer

source [file join [file dirname [file normalize [info script]]] cells.tcl]

namespace eval liberty {
    # Points of each index, as the templates' 7 x 7
    variable size 7
    variable keys {cell corner process vdd temp slews loads waveform capacitance leakage arcs}
    # A flop's data holds these in place of arcs
    variable flop_keys {cell corner process vdd temp slews loads waveform capacitance leakage kind
                        clock_to_q clock_power d_power constraints}
    variable tables {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
    # Each output edge: its delay, then the tables that follow the delay's side state
    variable edges {
        {cell_rise rise_transition rise_power}
        {cell_fall fall_transition fall_power}
    }

    # Stop the run with a message
    proc fail {message} {
        return -code error -errorcode {LIBERTY} "liberty: $message"
    }

    # Read a finite decimal number; WHAT names it in the message.  Check
    # the text before Tcl reads it: Tcl takes nan and inf, and 010 as octal.
    proc number {value what} {
        if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]
            || [scan $value %g x] != 1 || !($x > -Inf && $x < Inf)} {
            fail "$what: '$value' is not a finite number"
        }
        return $x
    }

    # Read one data file into a dict; check it has every key
    proc read_data {path} {
        if {![file isfile $path]} { fail "$path: no such data file" }
        set f [open $path r]
        set text [read $f]
        close $f
        if {[catch {llength $text} n]} { fail "$path: not a Tcl dict ($n)" }
        if {$n == 0 || $n % 2} { fail "$path: not a Tcl dict ($n words)" }
        variable keys
        variable flop_keys
        set cell [expr {[dict exists $text cell] ? [dict get $text cell] : $path}]
        set need [expr {[dict exists $text kind] && [dict get $text kind] eq "sequential" ? $flop_keys : $keys}]
        foreach key $need {
            if {![dict exists $text $key]} { fail "$cell: missing key '$key' in $path" }
        }
        return $text
    }

    # Check an input waveform: time and share pairs from (0, 0) to share 1,
    # both rising
    proc waveform {cell points} {
        if {[catch {llength $points} n] || $n < 2} { fail "$cell: waveform '$points' is not a list of points" }
        set last {}
        set out {}
        foreach point $points {
            if {[catch {llength $point} k] || $k != 2} { fail "$cell: waveform point '$point' is not a time and a share" }
            lassign $point t v
            set t [number $t "$cell: waveform time"]
            set v [number $v "$cell: waveform share"]
            if {$last ne "" && ($t <= [lindex $last 0] || $v <= [lindex $last 1])} {
                fail "$cell: waveform point ($t, $v) does not rise from ([join $last {, }])"
            }
            set last [list $t $v]
            lappend out $last
        }
        lassign [lindex $out 0] t0 v0
        if {$t0 != 0 || $v0 != 0} { fail "$cell: waveform starts at ($t0, $v0), not (0, 0)" }
        if {[lindex $out end 1] != 1} { fail "$cell: waveform ends at share [lindex $out end 1], not 1" }
        return $points
    }

    # Check an index: as many points as the templates, rising strictly
    proc index {cell name values} {
        variable size
        if {[catch {llength $values} n]} { fail "$cell: $name is no list ($values)" }
        if {$n != $size} {
            fail "$cell: $name has $n points ($values); the templates take $size"
        }
        set out {}
        set i 0
        foreach v $values {
            incr i
            set x [number $v "$cell: $name point $i"]
            if {$i > 1 && !($x > [lindex $out end])} {
                fail "$cell: $name point $i ($v) does not rise above point [expr {$i - 1}] ([lindex $values [expr {$i - 2}]])"
            }
            lappend out $x
        }
        return $out
    }

    # Check a table: size x size finite numbers
    proc table {what rows} {
        variable size
        if {[catch {llength $rows} n] || $n != $size} {
            fail "$what has [expr {[string is integer -strict $n] ? $n : {no list of}}] rows; the index has $size"
        }
        set out {}
        set r 0
        foreach row $rows {
            incr r
            if {[catch {llength $row} n] || $n != $size} {
                fail "$what row $r has [expr {[string is integer -strict $n] ? $n : {no list of}}] values ($row); the index has $size"
            }
            set line {}
            set c 0
            foreach v $row {
                incr c
                lappend line [number $v "$what row $r column $c"]
            }
            lappend out $line
        }
        return $out
    }

    # A side or input state in a fixed order, the cell's inputs'; WHAT
    # names it in the message
    proc canonical {cell state what} {
        set inputs [cells::get $cell inputs]
        if {[catch {dict size $state}]} { fail "$cell: $what {$state} is not a dict" }
        dict for {p v} $state {
            if {$p ni $inputs || $v ni {0 1}} { fail "$cell: $what {$state} sets '$p' to '$v'" }
        }
        set out {}
        foreach p $inputs {
            if {[dict exists $state $p]} { lappend out $p [dict get $state $p] }
        }
        return $out
    }

    # A state as a Liberty condition: !A&B
    proc condition {state} {
        set terms {}
        dict for {p v} $state { lappend terms [expr {$v ? $p : "!$p"}] }
        return [join $terms &]
    }

    # Pick, at each point and output edge, the side state of greatest delay;
    # the transition and energy come from the same state.  A tie keeps the
    # first.  POINTS: checked point dicts (side, the six tables).
    proc slowest {points} {
        variable edges
        set first [lindex $points 0]
        set out [dict create]
        foreach edge $edges {
            set delay [lindex $edge 0]
            foreach name $edge { dict set out $name {} }
            set rows [llength [dict get $first $delay]]
            for {set i 0} {$i < $rows} {incr i} {
                set lines [dict create]
                foreach name $edge { dict set lines $name {} }
                set columns [llength [lindex [dict get $first $delay] $i]]
                for {set j 0} {$j < $columns} {incr j} {
                    set pick $first
                    foreach p [lrange $points 1 end] {
                        if {[lindex [dict get $p $delay] $i $j] > [lindex [dict get $pick $delay] $i $j]} {
                            set pick $p
                        }
                    }
                    foreach name $edge { dict lappend lines $name [lindex [dict get $pick $name] $i $j] }
                }
                foreach name $edge { dict lappend out $name [dict get $lines $name] }
            }
        }
        return $out
    }

    # Check a data dict against char/cells.tcl and itself; return the cell's
    # model: corner figures, indexes, pins' capacitance, leakage, arcs
    proc model {data} {
        variable tables
        set cell [dict get $data cell]
        if {![cells::known $cell]} { fail "$cell: not a cell of char/cells.tcl" }
        if {[cells::sequential $cell]} { return [flop_model $data] }
        set inputs [cells::get $cell inputs]
        set m [dict create cell $cell corner [dict get $data corner] process [dict get $data process]]
        dict set m vdd [number [dict get $data vdd] "$cell: vdd"]
        dict set m temp [number [dict get $data temp] "$cell: temp"]
        dict set m slews [index $cell slews [dict get $data slews]]
        dict set m loads [index $cell loads [dict get $data loads]]
        dict set m waveform [waveform $cell [dict get $data waveform]]

        # Take each input's greatest charge over swing and greatest
        # delay-equivalent capacitance over side states, rise and fall
        # apart.  The pin states the delay-equivalent figures (the linear
        # capacitor that loads its driver as the gates do, to its 50%
        # point); its internal energy books the rest of the charge.
        set charge [dict create]
        set cap [dict create]
        foreach entry [dict get $data capacitance] {
            foreach key {pin side rise fall delay_rise delay_fall} {
                if {![dict exists $entry $key]} { fail "$cell: capacitance entry '$entry' has no '$key'" }
            }
            set pin [dict get $entry pin]
            if {$pin ni $inputs} { fail "$cell: capacitance of '$pin', which is no input" }
            foreach edge {rise fall} {
                foreach {table key} [list charge $edge cap delay_$edge] {
                    set x [number [dict get $entry $key] "$cell: capacitance $pin side {[dict get $entry side]} $key"]
                    if {$x <= 0} { fail "$cell: capacitance $pin side {[dict get $entry side]} $key: '[dict get $entry $key]' is not positive" }
                    if {![dict exists [set $table] $pin $edge] || $x > [dict get [set $table] $pin $edge]} {
                        dict set $table $pin $edge $x
                    }
                }
            }
        }
        foreach pin $inputs {
            if {![dict exists $cap $pin]} { fail "$cell: capacitance has no entry for pin $pin" }
        }
        dict set m charge $charge
        dict set m capacitance $cap
        dict set m delay_equivalent 1

        # Take one leakage a state, every state once
        set leak [dict create]
        foreach entry [dict get $data leakage] {
            foreach key {state power} {
                if {![dict exists $entry $key]} { fail "$cell: leakage entry '$entry' has no '$key'" }
            }
            set state [canonical $cell [dict get $entry state] "leakage state"]
            if {[dict size $state] != [llength $inputs]} {
                fail "$cell: leakage state {[dict get $entry state]} does not name each input once"
            }
            if {[dict exists $leak $state]} { fail "$cell: leakage state {$state} comes twice" }
            dict set leak $state [number [dict get $entry power] "$cell: leakage state {$state} power"]
        }
        foreach state [cells::states $cell] {
            if {![dict exists $leak $state]} { fail "$cell: leakage has no state {$state}" }
        }
        dict set m leakage $leak

        # Check each arc against char/cells.tcl's, in its order, and its tables
        set want [cells::arcs $cell]
        set have [dict get $data arcs]
        if {[llength $have] != [llength $want]} {
            fail "$cell: arcs has [llength $have] entries; char/cells.tcl gives [llength $want]"
        }
        set arcs {}
        foreach w $want h $have {
            foreach key {pin out sense when points} {
                if {![dict exists $h $key]} { fail "$cell: arc '[string range $h 0 60]' has no '$key'" }
            }
            set label "arc [dict get $w pin] to [dict get $w out]"
            if {[dict get $w when] ne ""} { append label " when [dict get $w when]" }
            foreach key {pin out sense when} {
                if {[dict get $h $key] ne [dict get $w $key]} {
                    fail "$cell: $label: $key is '[dict get $h $key]'; char/cells.tcl gives '[dict get $w $key]'"
                }
            }
            set points {}
            set sides {}
            foreach p [dict get $h points] {
                if {![dict exists $p side]} { fail "$cell: $label: a point has no 'side'" }
                set side [canonical $cell [dict get $p side] "$label side"]
                set checked [dict create side $side]
                foreach name $tables {
                    if {![dict exists $p $name]} { fail "$cell: $label side {$side}: missing key '$name'" }
                    dict set checked $name [table "$cell: $label side {$side} $name" [dict get $p $name]]
                }
                lappend points $checked
                lappend sides $side
            }
            set expected {}
            foreach side [dict get $w sides] { lappend expected [canonical $cell $side "char/cells.tcl side"] }
            if {[lsort $sides] ne [lsort $expected]} {
                fail "$cell: $label: side states {[join $sides {, }]}; char/cells.tcl gives {[join $expected {, }]}"
            }
            lappend arcs [dict create pin [dict get $w pin] out [dict get $w out] \
                sense [dict get $w sense] when [dict get $w when] tables [slowest $points]]
        }
        dict set m arcs $arcs
        return $m
    }

    # Area of a cell from the SIZE line of its LEF macro, in um2; LEF is a
    # folder of CELL.lef files or one file of many macros (the kit's)
    proc area {lef cell} {
        set path [expr {[file isfile $lef] ? $lef : [file join $lef $cell.lef]}]
        if {![file isfile $path]} { fail "$cell: no LEF $path" }
        set f [open $path r]
        set text [read $f]
        close $f
        if {![regexp "MACRO\\s+[string map {. \\.} $cell]\\s(.*?)\\sEND\\s+$cell\\M" $text -> body]} {
            fail "$cell: $path has no MACRO $cell"
        }
        if {![regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]} {
            fail "$cell: $path has no SIZE line in MACRO $cell"
        }
        return [expr {[number $width "$cell: LEF width"] * [number $height "$cell: LEF height"]}]
    }

    proc figure {x} { return [format %.6g $x] }
    proc row {values} {
        set out {}
        foreach x $values { lappend out [figure $x] }
        return [join $out ", "]
    }

    # Lines of one table group at indent PAD
    proc group {pad name template slews loads values} {
        set lines [list "$pad$name (\"$template\") \{"]
        lappend lines "$pad  index_1 (\"[row $slews]\");"
        lappend lines "$pad  index_2 (\"[row $loads]\");"
        set rows {}
        foreach r $values { lappend rows "\"[row $r]\"" }
        lappend lines "$pad  values ([join $rows ", \\\n$pad          "]);"
        lappend lines "$pad\}"
        return $lines
    }

    # Lines of an input pin's internal_power group: the energy of its charge
    # that its stated capacitance leaves out, per input edge, in pJ
    proc input_energy {m pin slews {own {}}} {
        set vdd [dict get $m vdd]
        set stated [expr {max([dict get $m capacitance $pin rise], [dict get $m capacitance $pin fall])}]
        set L [list "      internal_power () \{"]
        foreach edge {rise fall} {
            # Book half of the edge's charge less the greater capacitance, times VDD^2: OpenSTA books C VDD^2 of the greater, half a transition
            set energy [expr {([dict get $m charge $pin $edge] - $stated) * $vdd * $vdd / 2}]
            lappend L "        ${edge}_power (\"input_energy_template\") \{"
            lappend L "          index_1 (\"[row $slews]\");"
            # Add the pin's own energy at each slew, where it has one (a flop's)
            set values [lrepeat [llength $slews] $energy]
            if {[dict exists $own $edge]} { set values [lmap e [dict get $own $edge] { expr {$e + $energy} }] }
            lappend L "          values (\"[row $values]\");"
            lappend L "        \}"
        }
        lappend L "      \}"
        return $L
    }

    # An SDF condition from a Liberty when, in the kit's form: !B becomes
    # B==1'b0, and & becomes &&
    proc sdf_condition {when} {
        set terms {}
        foreach term [split $when &] {
            if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $term -> not pin]} {
                fail "when \"$when\" is not a conjunction of pins"
            }
            lappend terms [expr {$not eq "!" ? "$pin==1'b0" : "$pin==1'b1"}]
        }
        return [join $terms " && "]
    }

    # The library's default input edge: at each index slew, the times (ns
    # from the edge's start) at which it reaches each share of the swing
    proc driver_waveform {slews points} {
        set shares [lmap p $points { lindex $p 1 }]
        set times [lmap p $points { lindex $p 0 }]
        set t20 [share_time $points 0.2]
        set t80 [share_time $points 0.8]
        set L {}
        lappend L "  lu_table_template (\"driver_waveform_template\") \{"
        lappend L "    variable_1 : input_net_transition;"
        lappend L "    variable_2 : normalized_voltage;"
        lappend L "    index_1 (\"[row $slews]\");"
        lappend L "    index_2 (\"[row $shares]\");"
        lappend L "  \}"
        set rows {}
        foreach slew $slews {
            set unit [expr {$slew / ($t80 - $t20)}]
            lappend rows [lmap t $times { expr {$t * $unit} }]
        }
        lappend L {*}[group "  " normalized_driver_waveform driver_waveform_template $slews $shares $rows]
        return $L
    }

    # Time at which a waveform reaches a share of the swing, straight
    # between its points
    proc share_time {points share} {
        foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
            lassign $a ta va
            lassign $b tb vb
            if {$share >= $va && $share <= $vb} {
                return [expr {$ta + ($tb - $ta) * ($share - $va) / ($vb - $va)}]
            }
        }
        fail "the waveform never reaches $share of the swing"
    }

    # The Liberty text of one corner from checked cell models and areas,
    # named after the cells' family
    proc library {models areas} {
        set first [lindex $models 0]
        set corner [dict get $first corner]
        set family [cells::family [dict get $first cell]]
        set vdd [figure [dict get $first vdd]]
        set temp [figure [dict get $first temp]]
        set slews [dict get $first slews]
        set loads [dict get $first loads]
        set L {}
        lappend L "/* Generated by char/liberty.tcl from ngspice runs of the extracted netlists"
        lappend L "   by char/deck.tcl; do not edit. */"
        lappend L "library (\"${family}_$corner\") \{"
        lappend L "  delay_model : table_lookup;"
        lappend L "  time_unit : \"1ns\";"
        lappend L "  voltage_unit : \"1V\";"
        lappend L "  current_unit : \"1mA\";"
        lappend L "  leakage_power_unit : \"1nW\";"
        lappend L "  pulling_resistance_unit : \"1kohm\";"
        lappend L "  capacitive_load_unit (1, pf);"
        foreach edge {rise fall} {
            lappend L "  input_threshold_pct_$edge : 50;"
            lappend L "  output_threshold_pct_$edge : 50;"
            lappend L "  slew_lower_threshold_pct_$edge : 20;"
            lappend L "  slew_upper_threshold_pct_$edge : 80;"
        }
        lappend L "  slew_derate_from_library : 1;"
        lappend L "  /* Leakage at gmin 1e-15 S.  Every input edge has the shape of an ag_inv_1"
        lappend L "     output edge (normalized_driver_waveform below), scaled to its"
        lappend L "     transition; the largest slew index is the slowest edge characterised."
        lappend L "     An input's rise_capacitance and fall_capacitance are the linear"
        lappend L "     capacitors that give the family's inverter the 50% delay of four gates"
        lappend L "     on the pin, rising and falling; capacitance is the greater. */"
        lappend L "  default_max_transition : [figure [lindex $slews end]];"
        lappend L "  nom_process : 1;"
        lappend L "  nom_voltage : $vdd;"
        lappend L "  nom_temperature : $temp;"
        foreach {net level} [list VPWR $vdd VPB $vdd VGND 0 VNB 0] {
            lappend L "  voltage_map (\"$net\", $level);"
        }
        lappend L "  operating_conditions (\"$corner\") \{"
        lappend L "    process : 1;"
        lappend L "    voltage : $vdd;"
        lappend L "    temperature : $temp;"
        lappend L "  \}"
        lappend L "  default_operating_conditions : \"$corner\";"
        foreach {kind name variable} {
            lu_table_template delay_template input_net_transition
            power_lut_template energy_template input_transition_time
        } {
            lappend L "  $kind (\"$name\") \{"
            lappend L "    variable_1 : $variable;"
            lappend L "    variable_2 : total_output_net_capacitance;"
            lappend L "    index_1 (\"[row $slews]\");"
            lappend L "    index_2 (\"[row $loads]\");"
            lappend L "  \}"
        }
        # Give the input pins' energy a template of input transition, the
        # kit's form, only where a cell states a delay-equivalent capacitance
        if {[llength [lmap m $models { if {[dict exists $m ff]} { set m } else { continue } }]]} {
            lappend L {*}[constraint_template [lindex [lmap m $models { if {[dict exists $m ff]} { set m } else { continue } }] 0]]
        }
        if {1 in [lmap m $models { dict get $m delay_equivalent }]} {
            lappend L "  /* Input energy: per input edge, half of the charge over swing less the"
            lappend L "     pin's capacitance (the greater of rise and fall), times VDD^2, in pJ. */"
            lappend L "  power_lut_template (\"input_energy_template\") \{"
            lappend L "    variable_1 : input_transition_time;"
            lappend L "    index_1 (\"[row $slews]\");"
            lappend L "  \}"
        }
        lappend L {*}[driver_waveform $slews [dict get $first waveform]]
        lappend L "  /* Energies: internal energy per output edge in pJ, from VPWR and VPB over"
        lappend L "     the edge, less leakage, less the load's C VDD^2 on the rising edge. */"

        foreach m $models {
            set cell [dict get $m cell]
            if {[dict exists $m ff]} {
                lappend L {*}[flop_cell $m [dict get $areas $cell]]
                continue
            }
            set inputs [cells::get $cell inputs]
            lappend L "  cell (\"$cell\") \{"
            lappend L "    area : [format %.10g [dict get $areas $cell]];"
            set leak [dict get $m leakage]
            set sum 0.0
            dict for {state power} $leak { set sum [expr {$sum + $power}] }
            lappend L "    cell_leakage_power : [figure [expr {$sum / [dict size $leak]}]];"
            foreach state [cells::states $cell] {
                lappend L "    leakage_power () \{"
                lappend L "      when : \"[condition $state]\";"
                lappend L "      value : [figure [dict get $leak $state]];"
                lappend L "    \}"
            }
            foreach {net type} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {
                lappend L "    pg_pin (\"$net\") \{"
                lappend L "      pg_type : $type;"
                lappend L "      voltage_name : \"$net\";"
                lappend L "    \}"
            }
            foreach pin $inputs {
                set rise [dict get $m capacitance $pin rise]
                set fall [dict get $m capacitance $pin fall]
                lappend L "    pin (\"$pin\") \{"
                lappend L "      direction : input;"
                # State the greater for readers that take one figure
                lappend L "      capacitance : [figure [expr {max($rise, $fall)}]];"
                lappend L "      rise_capacitance : [figure $rise];"
                lappend L "      fall_capacitance : [figure $fall];"
                lappend L "      max_transition : [figure [lindex $slews end]];"
                lappend L "      related_power_pin : \"VPWR\";"
                lappend L "      related_ground_pin : \"VGND\";"
                if {[dict get $m delay_equivalent]} {
                    lappend L {*}[input_energy $m $pin $slews]
                }
                lappend L "    \}"
            }
            foreach {out function} [cells::get $cell function] {
                lappend L "    pin (\"$out\") \{"
                lappend L "      direction : output;"
                lappend L "      function : \"$function\";"
                lappend L "      related_power_pin : \"VPWR\";"
                lappend L "      related_ground_pin : \"VGND\";"
                lappend L "      max_capacitance : [figure [lindex $loads end]];"
                foreach arc [dict get $m arcs] {
                    if {[dict get $arc out] ne $out} { continue }
                    set t [dict get $arc tables]
                    lappend L "      timing () \{"
                    lappend L "        related_pin : \"[dict get $arc pin]\";"
                    lappend L "        timing_sense : [dict get $arc sense];"
                    lappend L "        timing_type : combinational;"
                    if {[dict get $arc when] ne ""} {
                        lappend L "        when : \"[dict get $arc when]\";"
                        lappend L "        sdf_cond : \"[sdf_condition [dict get $arc when]]\";"
                    }
                    foreach name {cell_rise cell_fall rise_transition fall_transition} {
                        lappend L {*}[group "        " $name delay_template $slews $loads [dict get $t $name]]
                    }
                    lappend L "      \}"
                    lappend L "      internal_power () \{"
                    lappend L "        related_pin : \"[dict get $arc pin]\";"
                    if {[dict get $arc when] ne ""} { lappend L "        when : \"[dict get $arc when]\";" }
                    foreach name {rise_power fall_power} {
                        lappend L {*}[group "        " $name energy_template $slews $loads [dict get $t $name]]
                    }
                    lappend L "      \}"
                }
                lappend L "    \}"
            }
            lappend L "  \}"
        }
        lappend L "\}"
        return [join $L \n]\n
    }

    # Check a list of N finite numbers
    proc numbers {what values n} {
        if {[catch {llength $values} k] || $k != $n} { fail "$what has [expr {[string is integer -strict $k] ? $k : {no list of}}] values ($values), not $n" }
        set i 0
        return [lmap v $values { number $v "$what value [incr i]" }]
    }

    # Check a flop's data; return its model: as a combinational cell's, with
    # ff, the CLK-to-Q tables, the clock's and D's own energy by slew, the
    # leakage of each state of CLK, D and Q, and the constraints
    proc flop_model {data} {
        variable tables
        variable size
        set cell [dict get $data cell]
        if {[dict get $data kind] ne "sequential"} { fail "$cell: kind is '[dict get $data kind]', not sequential" }
        set inputs [cells::get $cell inputs]
        set clock [cells::get $cell clock]
        set m [dict create cell $cell corner [dict get $data corner] process [dict get $data process]]
        dict set m vdd [number [dict get $data vdd] "$cell: vdd"]
        dict set m temp [number [dict get $data temp] "$cell: temp"]
        dict set m slews [index $cell slews [dict get $data slews]]
        dict set m loads [index $cell loads [dict get $data loads]]
        dict set m waveform [waveform $cell [dict get $data waveform]]
        dict set m ff [cells::get $cell ff]

        # Take each pin's one entry: the clock's with D low, D's with the
        # clock low
        set charge [dict create]
        set cap [dict create]
        foreach entry [dict get $data capacitance] {
            foreach key {pin side rise fall delay_rise delay_fall} {
                if {![dict exists $entry $key]} { fail "$cell: capacitance entry '$entry' has no '$key'" }
            }
            set pin [dict get $entry pin]
            if {$pin ni $inputs} { fail "$cell: capacitance of '$pin', which is no input" }
            if {[dict exists $cap $pin]} { fail "$cell: capacitance of $pin comes twice" }
            foreach edge {rise fall} {
                foreach {table key} [list charge $edge cap delay_$edge] {
                    set x [number [dict get $entry $key] "$cell: capacitance $pin $key"]
                    if {$x <= 0} { fail "$cell: capacitance $pin $key: '[dict get $entry $key]' is not positive" }
                    dict set $table $pin $edge $x
                }
            }
        }
        foreach pin $inputs {
            if {![dict exists $cap $pin]} { fail "$cell: capacitance has no entry for pin $pin" }
        }
        dict set m charge $charge
        dict set m capacitance $cap
        dict set m delay_equivalent 1

        # Leakage of each state of the inputs and the stored Q
        set pins [concat $inputs [cells::get $cell outputs]]
        set leak [dict create]
        foreach entry [dict get $data leakage] {
            foreach key {state power} {
                if {![dict exists $entry $key]} { fail "$cell: leakage entry '$entry' has no '$key'" }
            }
            set state [dict get $entry state]
            if {[catch {dict keys $state} names] || [lsort $names] ne [lsort $pins]} {
                fail "$cell: leakage state {$state} does not name each of $pins once"
            }
            set ordered {}
            foreach p $pins {
                if {[dict get $state $p] ni {0 1}} { fail "$cell: leakage state {$state} sets '$p' to '[dict get $state $p]'" }
                lappend ordered $p [dict get $state $p]
            }
            if {[dict exists $leak $ordered]} { fail "$cell: leakage state {$ordered} comes twice" }
            dict set leak $ordered [number [dict get $entry power] "$cell: leakage state {$ordered} power"]
        }
        if {[dict size $leak] != (1 << [llength $pins])} {
            fail "$cell: leakage has [dict size $leak] states, not [expr {1 << [llength $pins]}]"
        }
        dict set m leakage $leak

        set t [dict create]
        foreach name $tables {
            if {![dict exists $data clock_to_q $name]} { fail "$cell: clock_to_q has no '$name'" }
            dict set t $name [table "$cell: clock_to_q $name" [dict get $data clock_to_q $name]]
        }
        dict set m clock_to_q $t
        foreach key {clock_power d_power} {
            foreach edge {rise fall} {
                if {![dict exists $data $key $edge]} { fail "$cell: $key has no '$edge'" }
                dict set m $key $edge [numbers "$cell: $key $edge" [dict get $data $key $edge] $size]
            }
        }

        # Setup and hold: 3 x 3 tables of D slew by clock slew, on slews of
        # the index
        set c [dict get $data constraints]
        if {![dict exists $c slews]} { fail "$cell: constraints have no slews" }
        set cs [numbers "$cell: constraint slews" [dict get $c slews] 3]
        foreach x $cs {
            if {[lsearch -real [dict get $m slews] $x] < 0} { fail "$cell: constraint slew $x is no index slew" }
        }
        dict set m constraint_slews $cs
        foreach kind {setup hold} {
            foreach edge {rise fall} {
                if {![dict exists $c growth $kind $edge]} { fail "$cell: constraints have no $kind $edge" }
                set rows [dict get $c growth $kind $edge]
                if {[catch {llength $rows} n] || $n != 3} { fail "$cell: $kind $edge has not 3 rows" }
                set r 0
                dict set m $kind $edge [lmap row $rows { numbers "$cell: $kind $edge row [incr r]" $row 3 }]
            }
        }
        return $m
    }

    # The template of the constraint tables: D's slew by the clock's
    proc constraint_template {m} {
        set L {}
        lappend L "  /* Setup and hold: the latest D (setup) and the earliest D change (hold), 50% to the"
        lappend L "     clock's 50%, at which CLK-to-Q has grown by at most 10% over its value with D steady;"
        lappend L "     Q loaded by the third load.  A flop's CLK-to-Q energy leaves out the clock's own pulse"
        lappend L "     with D and Q steady, which its CLK pin's internal power books at every edge; D's"
        lappend L "     internal power is its edge with the master open (CLK low). */"
        lappend L "  lu_table_template (\"constraint_template\") \{"
        lappend L "    variable_1 : constrained_pin_transition;"
        lappend L "    variable_2 : related_pin_transition;"
        lappend L "    index_1 (\"[row [dict get $m constraint_slews]]\");"
        lappend L "    index_2 (\"[row [dict get $m constraint_slews]]\");"
        lappend L "  \}"
        return $L
    }

    # Lines of a flop's cell group
    proc flop_cell {m area} {
        set cell [dict get $m cell]
        set slews [dict get $m slews]
        set loads [dict get $m loads]
        set clock [cells::get $cell clock]
        set out [lindex [cells::get $cell outputs] 0]
        set cs [dict get $m constraint_slews]
        set L {}
        lappend L "  cell (\"$cell\") \{"
        lappend L "    area : [format %.10g $area];"
        set leak [dict get $m leakage]
        set sum 0.0
        dict for {state power} $leak { set sum [expr {$sum + $power}] }
        lappend L "    cell_leakage_power : [figure [expr {$sum / [dict size $leak]}]];"
        foreach state [lsort [dict keys $leak]] {
            lappend L "    leakage_power () \{"
            lappend L "      when : \"[condition $state]\";"
            lappend L "      value : [figure [dict get $leak $state]];"
            lappend L "    \}"
        }
        lassign [dict get $m ff] state state_n
        lappend L "    ff (\"$state\", \"$state_n\") \{"
        lappend L "      clocked_on : \"$clock\";"
        lappend L "      next_state : \"[cells::get $cell next_state]\";"
        lappend L "    \}"
        foreach {net type} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {
            lappend L "    pg_pin (\"$net\") \{"
            lappend L "      pg_type : $type;"
            lappend L "      voltage_name : \"$net\";"
            lappend L "    \}"
        }
        foreach pin [cells::get $cell inputs] {
            set rise [dict get $m capacitance $pin rise]
            set fall [dict get $m capacitance $pin fall]
            lappend L "    pin (\"$pin\") \{"
            lappend L "      direction : input;"
            if {$pin eq $clock} { lappend L "      clock : true;" }
            lappend L "      capacitance : [figure [expr {max($rise, $fall)}]];"
            lappend L "      rise_capacitance : [figure $rise];"
            lappend L "      fall_capacitance : [figure $fall];"
            lappend L "      max_transition : [figure [lindex $slews end]];"
            lappend L "      related_power_pin : \"VPWR\";"
            lappend L "      related_ground_pin : \"VGND\";"
            # The clock's pulse with D and Q steady, and D's edge with the
            # master open, beside the input energy
            lappend L {*}[input_energy $m $pin $slews [dict get $m [expr {$pin eq $clock ? "clock_power" : "d_power"}]]]
            if {$pin ne $clock} {
                foreach kind {setup hold} {
                    lappend L "      timing () \{"
                    lappend L "        related_pin : \"$clock\";"
                    lappend L "        timing_type : ${kind}_rising;"
                    foreach edge {rise fall} {
                        lappend L {*}[group "        " ${edge}_constraint constraint_template $cs $cs [dict get $m $kind $edge]]
                    }
                    lappend L "      \}"
                }
            }
            lappend L "    \}"
        }
        set t [dict get $m clock_to_q]
        lappend L "    pin (\"$out\") \{"
        lappend L "      direction : output;"
        lappend L "      function : \"$state\";"
        lappend L "      related_power_pin : \"VPWR\";"
        lappend L "      related_ground_pin : \"VGND\";"
        lappend L "      max_capacitance : [figure [lindex $loads end]];"
        lappend L "      timing () \{"
        lappend L "        related_pin : \"$clock\";"
        lappend L "        timing_sense : non_unate;"
        lappend L "        timing_type : rising_edge;"
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            lappend L {*}[group "        " $name delay_template $slews $loads [dict get $t $name]]
        }
        lappend L "      \}"
        lappend L "      internal_power () \{"
        lappend L "        related_pin : \"$clock\";"
        foreach name {rise_power fall_power} {
            lappend L {*}[group "        " $name energy_template $slews $loads [dict get $t $name]]
        }
        lappend L "      \}"
        lappend L "    \}"
        lappend L "  \}"
        return $L
    }

    # Read, check and write; ARGS as the command line
    proc main {args} {
        set usage "usage: tclsh char/liberty.tcl ?-lef DIR|FILE? OUT.lib DATAFILE ..."
        set lefdir lef
        while {[string match -* [lindex $args 0]]} {
            set args [lassign $args option]
            switch -- $option {
                -lef {
                    if {![llength $args]} { fail $usage }
                    set args [lassign $args lefdir]
                }
                default { fail "unknown option '$option'; $usage" }
            }
        }
        if {[llength $args] < 2} { fail $usage }
        set args [lassign $args out]

        set models {}
        set areas [dict create]
        foreach path $args {
            set m [model [read_data $path]]
            set cell [dict get $m cell]
            if {[dict exists $areas $cell]} { fail "$cell: comes in two data files ($path)" }
            puts "liberty: read $cell at [dict get $m corner] from $path"
            if {[llength $models]} {
                # Refuse a second family, which has its own time scale, a
                # second corner, or another grid, in one library
                set first [lindex $models 0]
                if {[cells::family $cell] ne [cells::family [dict get $first cell]]} {
                    fail "$cell: family is [cells::family $cell]; [dict get $first cell]'s is [cells::family [dict get $first cell]]"
                }
                foreach key {corner process vdd temp slews loads waveform} {
                    if {[dict get $m $key] ne [dict get $first $key]} {
                        fail "$cell: $key is {[dict get $m $key]}; [dict get $first cell]'s is {[dict get $first $key]}"
                    }
                }
            }
            lappend models $m
            dict set areas $cell [area $lefdir $cell]
        }
        set models [lsort -command {apply {{a b} {string compare [dict get $a cell] [dict get $b cell]}}} $models]

        # Write beside the target and rename, so a failed run leaves no file
        set text [library $models $areas]
        set dir [file dirname $out]
        file mkdir $dir
        set temporary $out.part
        set f [open $temporary w]
        puts -nonewline $f $text
        close $f
        file rename -force $temporary $out
        puts "liberty: wrote $out: [llength $models] cells at [dict get [lindex $models 0] corner]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {liberty::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
