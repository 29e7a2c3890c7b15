# Chain bench

source [file join [file dirname [info script]] .. .. char run.tcl]
source [file join $deck::root char libread.tcl]

namespace eval chain {
    variable root $deck::root
    variable build [file join $root build chain]
    # The extracted netlists the decks include, as `make extract` writes them
    variable extracted [file join $root build extracted]
    variable corners {tt_025C_0v50 ss_025C_0v50}
    # Chains: count, stages after the driving ag_inv_1, and the seed of
    # the generator
    variable count 4
    variable stages 10
    variable seed 18
    variable cells {ag_inv_1 ag_nand2_1 ag_xor2_1}
    # Extra gate loads on each stage's output, and wire in steps of 0.1 fF
    variable most_loads 3
    variable most_wire_tenths 30
    # Input edge: the Liberty's slew index (1-based) at the chain's input
    variable slew_point 3
    # Window after each launch, in FO4 delays a stage, and the maximum
    # step, one FO4 delay over a count, so that a run takes the same count
    # of steps at either corner.  20 steps an FO4 delay leaves the edges
    # to ngspice's own step control: on chain 1 at tt, 160 moved no path
    # delay by more than 0.2 ns and took three to four times the CPU.
    variable window_fo4 3
    variable steps_per_fo4 20
    # Share of the swing within which a node counts as settled
    variable settled 0.05
    variable cpu 0.0

    # Fields of the lines the chain deck echoes
    set measure::fields(INPUT) {rise_slew fall_slew}
    set measure::fields(STAGE) {index rise_arrival rise_slew fall_arrival fall_slew start end1 end2}

    proc figure {x} { return [deck::figure $x] }

    # --- the chains ---------------------------------------------------------

    # Park-Miller generator: a state in, {state draw} out, draw in 0..N-1
    proc draw {state n} {
        set state [expr {($state * 16807) % 2147483647}]
        return [list $state [expr {$state * $n / 2147483647}]]
    }

    # Draw from the generator held in the caller's variable STATE
    proc pick {stateVar n} {
        upvar 1 $stateVar state
        lassign [draw $state $n] state value
        return $value
    }

    # A gate on a net: a random cell on a random input pin, its side
    # inputs held where the pin switches the output (a nand2's side at 1,
    # an xor2's at 0 or 1 at random, which sets its sense)
    proc gate {stateVar {cell ""}} {
        variable cells
        upvar 1 $stateVar state
        if {$cell eq ""} { set cell [lindex $cells [pick state [llength $cells]]] }
        set ins [cells::get $cell inputs]
        set pin [lindex $ins [pick state [llength $ins]]]
        set sides {}
        foreach p $ins {
            if {$p eq $pin} { continue }
            dict set sides $p [expr {$cell eq "ag_xor2_1" ? [pick state 2] : 1}]
        }
        return [dict create cell $cell pin $pin sides $sides]
    }

    # Chains drawn from SEED: a list of dicts of index and stages, stage 0
    # the driving ag_inv_1; each stage has its gate, the gates that load
    # its output and its wire in pF
    proc chains {seed count stages} {
        variable most_loads
        variable most_wire_tenths
        set state $seed
        set out {}
        for {set c 1} {$c <= $count} {incr c} {
            set list {}
            for {set k 0} {$k <= $stages} {incr k} {
                set stage [gate state [expr {$k == 0 ? "ag_inv_1" : ""}]]
                set loads {}
                set n [pick state [expr {$most_loads + 1}]]
                for {set j 0} {$j < $n} {incr j} { lappend loads [gate state] }
                dict set stage loads $loads
                dict set stage wire [expr {[pick state [expr {$most_wire_tenths + 1}]] * 0.0001}]
                lappend list $stage
            }
            lappend out [dict create index $c stages $list]
        }
        return $out
    }

    # Output pin of a cell
    proc output {cell} { return [lindex [cells::get $cell outputs] 0] }

    # Level of every stage's output with the chain's input at LEVEL
    proc levels {chain level} {
        set out {}
        foreach stage [dict get $chain stages] {
            set state [dict merge [dict get $stage sides] [dict create [dict get $stage pin] $level]]
            set level [cells::evaluate [lindex [cells::get [dict get $stage cell] function] 1] $state]
            lappend out $level
        }
        return $out
    }

    # Edge of every stage's output after the input's rise: rise or fall
    proc edges {chain} {
        lmap low [levels $chain 0] high [levels $chain 1] {
            if {$low == $high} { error "chain: chain [dict get $chain index] does not pass its input" }
            expr {$high ? "rise" : "fall"}
        }
    }

    # The other edge
    proc other {edge} { return [expr {$edge eq "rise" ? "fall" : "rise"}] }

    # Net of stage K's output; instance names of a stage and its loads
    proc net {k} { return n$k }
    proc instance {k} { return [expr {$k == 0 ? "drive" : "stage$k"}] }
    proc load_instance {k j} { return load${k}_$j }

    # One line a stage: cell, pin, side inputs, loads and wire
    proc describe {chain} {
        set lines {}
        set k 0
        foreach stage [dict get $chain stages] {
            set loads [lmap l [dict get $stage loads] { format %s/%s [dict get $l cell] [dict get $l pin] }]
            lappend lines [format "  %-2d %-10s %s sides {%s} loads {%s} wire %.1f fF" $k [dict get $stage cell] \
                [dict get $stage pin] [dict get $stage sides] [join $loads] [expr {[dict get $stage wire] * 1000}]]
            incr k
        }
        return [join $lines \n]
    }

    # Every chain of the seed, as tests/cases/chain/chains.txt holds them
    proc listing {} {
        variable seed
        variable count
        variable stages
        set lines [list "# Generated by studies/chain/chain.tcl chains; do not edit" \
            "# $count chains of $stages stages after the driving ag_inv_1, seed $seed:" \
            "# stage, cell, pin, side inputs, gates on its output, wire"]
        foreach chain [chains $seed $count $stages] {
            lappend lines "chain [dict get $chain index]" [describe $chain]
        }
        return [join $lines \n]
    }

    # --- the decks ----------------------------------------------------------

    # Corner figures from its committed Liberty: library, input slew and
    # FO4, ns
    proc grid {corner} {
        variable root
        variable slew_point
        set path [file join $root lib ag_$corner.lib]
        set lib [libread::read $path]
        set template [lindex [libread::groups $lib lu_table_template delay_template] 0]
        if {$template eq ""} { error "chain: $path has no delay_template" }
        set slews [libread::index $lib $template 1]
        set i [lsearch -exact -real $deck::slew_factors 1.0]
        if {$i < 0 || [llength $slews] != [llength $deck::slew_factors]} {
            error "chain: $path has slews '$slews', not one for each of '$deck::slew_factors'"
        }
        return [dict create lib $path slew [lindex $slews [expr {$slew_point - 1}]] fo4 [lindex $slews $i]]
    }

    # A gate's ports: its pin on NET, side inputs at the rails, supplies,
    # its output on OUT
    proc spice_ports {gate in out} {
        set ports {}
        foreach p [cells::ports [dict get $gate cell]] {
            if {$p eq [dict get $gate pin]} {
                lappend ports $in
            } elseif {[dict exists $gate sides $p]} {
                lappend ports [expr {[dict get $gate sides $p] ? "vpwr" : "vgnd"}]
            } elseif {$p in $cells::supplies} {
                lappend ports [string tolower $p]
            } else {
                lappend ports $out
            }
        }
        return [join $ports]
    }

    # Times of the transient: launches, end, edge length and maximum step,
    # seconds
    proc times {chain grid} {
        variable window_fo4
        variable steps_per_fo4
        set fo4 [expr {[dict get $grid fo4] * 1e-9}]
        set window [expr {[llength [dict get $chain stages]] * $window_fo4 * $fo4}]
        lassign [deck::edges [expr {[dict get $grid slew] * 1e-9}] $window] t1 t2 end length
        return [list $t1 $t2 $end $length [expr {$fo4 / $steps_per_fo4}]]
    }

    # The ngspice deck of a chain: the input rises, then falls; each stage's
    # output is measured from the input's 50% after each launch
    proc spice_deck {chain corner grid} {
        variable settled
        variable extracted
        set c [deck::corner $corner [file join $deck::root signoff ag.limits.toml]]
        set vdd [dict get $c vdd]
        set slew [expr {[dict get $grid slew] * 1e-9}]
        lassign [times $chain $grid] t1 t2 end length step
        set n [llength [dict get $chain stages]]
        set s [deck::head "chain [dict get $chain index] at $corner: $n stages, input slew [dict get $grid slew] ns" \
            $c [deck::models sky130A] [deck::netlist ag_inv_1 $extracted]]
        foreach cell {ag_nand2_1 ag_xor2_1} { append s ".include \"[deck::netlist $cell $extracted]\"\n" }
        # Drive the input with the Liberty's shape, rising then falling
        append s "vin in 0 pwl(0 0 [edge_points $t1 $slew $vdd 1] [edge_points $t2 $slew $vdd 0])\n"
        set k 0
        set in in
        foreach stage [dict get $chain stages] {
            append s "x[instance $k] [spice_ports $stage $in [net $k]] [dict get $stage cell]\n"
            # Hang the gate loads and the wire on the output; each load's
            # own output floats
            set j 0
            foreach load [dict get $stage loads] {
                incr j
                set name [load_instance $k $j]
                append s "x$name [spice_ports $load [net $k] ${name}_out] [dict get $load cell]\n"
            }
            if {[dict get $stage wire] > 0} {
                append s "cwire$k [net $k] 0 [figure [expr {[dict get $stage wire] * 1e-12}]]\n"
            }
            set in [net $k]
            incr k
        }
        set half [expr {$vdd / 2.0}]
        set lo [expr {0.2 * $vdd}]
        set hi [expr {0.8 * $vdd}]
        append s ".control\n"
        append s "tran [figure $step] [figure $end] 0 [figure $step]\n"
        # Measure the input edge, then each output after each launch
        append s [deck::slew_meas in_rise_slew in RISE $lo $hi]
        append s [deck::slew_meas in_fall_slew in FALL $lo $hi]
        append s "echo \"INPUT rise_slew \$&in_rise_slew fall_slew \$&in_fall_slew\"\n"
        set k 0
        foreach edge [edges $chain] {
            set o [net $k]
            # Each output makes one edge a launch: the first after the
            # input's rise, the other after its fall
            foreach launch {rise fall} {
                set e [string toupper [expr {$launch eq "rise" ? $edge : [other $edge]}]]
                append s "meas tran s${k}_${launch}_arrival TRIG v(in) VAL=$half [string toupper $launch]=1\
TARG v($o) VAL=$half $e=1\n"
                append s [deck::slew_meas s${k}_${launch}_slew $o $e $lo $hi]
            }
            # Check each output's level before the first launch and at
            # the end of each window
            append s "meas tran s${k}_start FIND v($o) AT=[figure [expr {$t1 * 0.5}]]\n"
            append s "meas tran s${k}_end1 FIND v($o) AT=[figure [expr {$t2 * 0.999}]]\n"
            append s "meas tran s${k}_end2 FIND v($o) AT=[figure [expr {$end * 0.999}]]\n"
            append s "echo \"STAGE index $k rise_arrival \$&s${k}_rise_arrival rise_slew \$&s${k}_rise_slew\
fall_arrival \$&s${k}_fall_arrival fall_slew \$&s${k}_fall_slew start \$&s${k}_start end1 \$&s${k}_end1 end2 \$&s${k}_end2\"\n"
            incr k
        }
        append s "rusage all\n.endc\n.end\n"
        return $s
    }

    # The Liberty's input edge as pwl points, rising or falling
    proc edge_points {t0 slew vdd rising} { join [deck::edge_points $t0 $slew $vdd $rising] }

    # Connection of a gate's pin: its net, or a constant for a side input
    proc verilog_ports {gate in out} {
        set ports {}
        foreach p [cells::ports [dict get $gate cell]] {
            if {$p in $cells::supplies} { continue }
            if {$p eq [dict get $gate pin]} {
                lappend ports ".$p\($in)"
            } elseif {[dict exists $gate sides $p]} {
                lappend ports ".$p\(1'b[dict get $gate sides $p])"
            } else {
                lappend ports ".$p\($out)"
            }
        }
        return [join $ports {, }]
    }

    # The same chain as a Verilog netlist: input in, the last stage's
    # output the port
    proc verilog {chain} {
        set n [llength [dict get $chain stages]]
        set last [net [expr {$n - 1}]]
        set wires {}
        set body ""
        set k 0
        set in in
        foreach stage [dict get $chain stages] {
            if {$k < $n - 1} { lappend wires [net $k] }
            append body "  [dict get $stage cell] [instance $k] ([verilog_ports $stage $in [net $k]]);\n"
            set j 0
            foreach load [dict get $stage loads] {
                incr j
                set name [load_instance $k $j]
                lappend wires ${name}_out
                append body "  [dict get $load cell] $name ([verilog_ports $load [net $k] ${name}_out]);\n"
            }
            set in [net $k]
            incr k
        }
        set s "module chain (in, $last);\n  input in;\n  output $last;\n"
        append s "  wire [join $wires {, }];\n" $body "endmodule\n"
        return $s
    }

    # The OpenSTA script: the Liberty, the netlist, the wires as net loads,
    # the input's transition, and the path from each launch
    proc sta_script {chain grid verilog} {
        set n [llength [dict get $chain stages]]
        set s "read_liberty [dict get $grid lib]\nread_verilog $verilog\nlink_design chain\n"
        append s "set_input_transition [dict get $grid slew] \[get_ports in\]\n"
        set k 0
        foreach stage [dict get $chain stages] {
            if {[dict get $stage wire] > 0} {
                append s "set_load [figure [dict get $stage wire]] \[get_nets [net $k]\]\n"
            }
            incr k
        }
        foreach launch {rise fall} {
            append s "puts \"LAUNCH $launch\"\n"
            append s "report_checks -unconstrained -${launch}_from \[get_ports in\] -to \[get_ports [net [expr {$n - 1}]]\]\
-fields {slew cap input_pins} -digits 4 -format full\n"
        }
        return $s
    }

    # --- reading the tools --------------------------------------------------

    # The path of each launch from OpenSTA's output: a dict of launch and
    # its rows, each a dict of pin (instance/pin or port), cell, edge, cap
    # ("" on an input), slew, delay and time in ns.  Any line of a path
    # that is not one of its rows, an error or warning, and a launch with
    # no path fail.
    proc read_sta {text} {
        set number {-?[0-9]+\.[0-9]+}
        set out [dict create]
        set launch ""
        set inside 0
        set n 0
        foreach line [split $text \n] {
            incr n
            if {[regexp {^(Error|Warning)} $line]} { error "chain: OpenSTA: $line" }
            if {[regexp {^LAUNCH (rise|fall)$} $line -> next]} {
                if {$inside} { error "chain: OpenSTA's path from the input's $launch has no arrival time" }
                set launch $next
                if {[dict exists $out $launch]} { error "chain: OpenSTA output line $n: launch $launch twice" }
                dict set out $launch {}
                set inside 0
                continue
            }
            if {[regexp {^\s+Cap\s+Slew\s+Delay\s+Time\s+Description\s*$} $line]} {
                if {$launch eq "" || [llength [dict get $out $launch]]} {
                    error "chain: OpenSTA output line $n: a path with no launch before it"
                }
                set inside 1
                continue
            }
            if {!$inside || [regexp {^-+$} $line]} { continue }
            if {[regexp "^\\s+($number)\\s+data arrival time\\s*\$" $line]} {
                set inside 0
                continue
            }
            if {[regexp "^\\s+($number)\\s+($number) (\\^|v) input external delay\$" $line]} { continue }
            if {[regexp "^\\s+($number)?\\s+($number)\\s+($number)\\s+($number) (\\^|v) (\\S+) \\((\\S+)\\)\$" \
                    $line -> cap slew delay time mark pin cell]} {
                dict lappend out $launch [dict create pin $pin cell $cell edge [expr {$mark eq "^" ? "rise" : "fall"}] \
                    cap $cap slew $slew delay $delay time $time]
                continue
            }
            error "chain: OpenSTA output line $n: unparsed line '$line'"
        }
        if {$inside} { error "chain: OpenSTA's path from the input's $launch has no arrival time" }
        foreach launch {rise fall} {
            if {![dict exists $out $launch] || ![llength [dict get $out $launch]]} {
                error "chain: OpenSTA printed no path from the input's $launch"
            }
        }
        return $out
    }

    # OpenSTA's figures of every stage: for each launch, a list of dicts of
    # edge, arrival and slew at each stage's output, ns.  The path must
    # run through each stage's pin and output in order.
    proc sta_stages {chain paths} {
        set out [dict create]
        dict for {launch rows} $paths {
            set want [list [list in in $launch]]
            set k 0
            set in in
            foreach stage [dict get $chain stages] edge [edges $chain] {
                set i [instance $k]
                set e [expr {$launch eq "rise" ? $edge : [other $edge]}]
                set previous [lindex $want end 2]
                lappend want [list $i/[dict get $stage pin] [dict get $stage cell] $previous]
                lappend want [list $i/[output [dict get $stage cell]] [dict get $stage cell] $e]
                incr k
            }
            set n [expr {[llength [dict get $chain stages]] - 1}]
            lappend want [list [net $n] out [lindex $want end 2]]
            set got [lmap r $rows { list [dict get $r pin] [dict get $r cell] [dict get $r edge] }]
            if {$got ne $want} {
                error "chain: chain [dict get $chain index]: OpenSTA's path from the input's $launch runs\
'[join [lmap g $got {join $g :}]]', not '[join [lmap w $want {join $w :}]]'"
            }
            set list {}
            foreach r [lrange $rows 1 end-1] w [lrange $want 1 end-1] {
                if {[string match */[output [lindex $w 1]] [lindex $w 0]]} {
                    lappend list [dict create edge [dict get $r edge] arrival [dict get $r time] slew [dict get $r slew]]
                }
            }
            dict set out $launch $list
        }
        return $out
    }

    # ngspice's figures of every stage from the deck's output: for each
    # launch, a list of dicts of edge, arrival and slew, ns.  A garbled,
    # missing or repeated line, a failed meas, an input edge other than the
    # stated one, an arrival outside its launch's window and a node not
    # settled at its level fail.
    proc read_spice {text chain grid vdd times} {
        variable settled
        lassign $times t1 t2 end
        set where "chain [dict get $chain index]"
        set n [llength [dict get $chain stages]]
        set input ""
        set found [dict create]
        foreach line [split $text \n] {
            set kind [lindex [regexp -all -inline {\S+} $line] 0]
            if {$kind ni {INPUT STAGE}} { continue }
            set d [measure::fields_of $kind $line $where]
            if {$kind eq "INPUT"} {
                if {$input ne ""} { error "chain: $where: two INPUT lines" }
                set input $d
                continue
            }
            set k [dict get $d index]
            if {![string is digit -strict $k] || $k >= $n} { error "chain: $where: a STAGE line of stage '$k'" }
            if {[dict exists $found $k]} { error "chain: $where: stage $k twice" }
            dict set found $k $d
        }
        if {$input eq ""} { error "chain: $where: no INPUT line" }
        set slew [expr {[dict get $grid slew] * 1e-9}]
        foreach key {rise_slew fall_slew} {
            set v [measure::number $input $key "$where input"]
            if {abs($v - $slew) > 0.01 * $slew} {
                error "chain: $where: the input's $key is [figure $v] s, not the stated [figure $slew] s"
            }
        }
        set out [dict create rise {} fall {}]
        set low [levels $chain 0]
        set high [levels $chain 1]
        for {set k 0} {$k < $n} {incr k} {
            if {![dict exists $found $k]} { error "chain: $where: no STAGE line of stage $k" }
            set d [dict get $found $k]
            set here "$where stage $k"
            foreach key {rise_arrival rise_slew fall_arrival fall_slew start end1 end2} {
                set $key [measure::number $d $key $here]
            }
            foreach {key level} [list start [lindex $low $k] end1 [lindex $high $k] end2 [lindex $low $k]] {
                if {abs([set $key] - $level * $vdd) > $settled * $vdd} {
                    error "chain: $here: $key is [set $key] V, not settled at [figure [expr {$level * $vdd}]] V"
                }
            }
            foreach launch {rise fall} window [list [expr {$t2 - $t1}] [expr {$end - $t2}]] {
                set arrival [set ${launch}_arrival]
                if {$arrival <= 0 || $arrival >= $window} {
                    error "chain: $here: the arrival after the input's $launch is [figure $arrival] s,\
outside its window of [figure $window] s"
                }
                set edge [expr {[lindex $high $k] == ($launch eq "rise") ? "rise" : "fall"}]
                dict lappend out $launch [dict create edge $edge arrival [expr {$arrival * 1e9}] \
                    slew [expr {[set ${launch}_slew] * 1e9}]]
            }
        }
        return $out
    }

    # --- the comparison -----------------------------------------------------

    # Rows of a launch, one a stage: cell, pin, edge, each tool's stage
    # delay and slew, ns
    proc compare {chain sta spice launch} {
        set rows {}
        set before_sta 0.0
        set before_spice 0.0
        foreach stage [dict get $chain stages] a [dict get $sta $launch] b [dict get $spice $launch] {
            if {[dict get $a edge] ne [dict get $b edge]} {
                error "chain: chain [dict get $chain index]: OpenSTA has a [dict get $a edge] where ngspice has a [dict get $b edge]"
            }
            lappend rows [dict create cell [dict get $stage cell] pin [dict get $stage pin] edge [dict get $a edge] \
                sta_delay [expr {[dict get $a arrival] - $before_sta}] sta_slew [dict get $a slew] \
                spice_delay [expr {[dict get $b arrival] - $before_spice}] spice_slew [dict get $b slew]]
            set before_sta [dict get $a arrival]
            set before_spice [dict get $b arrival]
        }
        return $rows
    }

    # The path of a launch: {ngspice OpenSTA difference percent}, ns
    proc path {rows} {
        set sta 0.0
        set spice 0.0
        foreach r $rows {
            set sta [expr {$sta + [dict get $r sta_delay]}]
            set spice [expr {$spice + [dict get $r spice_delay]}]
        }
        if {!($spice > 0)} { error "chain: a path delay of $spice ns by ngspice is not positive" }
        return [list $spice $sta [expr {$sta - $spice}] [expr {100.0 * ($sta - $spice) / $spice}]]
    }

    # The worst of a list of {label difference}: the greatest difference
    # apart from zero, the first of equals
    proc worst {items} {
        if {![llength $items]} { error "chain: no figures to take the worst of" }
        set best ""
        foreach item $items {
            lassign $item label value
            if {![deck::finite $value]} { error "chain: '$value' of $label is not a number" }
            if {$best eq "" || abs($value) > abs([lindex $best 1])} { set best $item }
        }
        return $best
    }

    # Print a launch's stages and path
    proc print {chain corner grid launch rows} {
        puts [format "chain %d at %s, input %s (%s ns):" [dict get $chain index] $corner \
            [expr {$launch eq "rise" ? "rising" : "falling"}] [dict get $grid slew]]
        puts "  stage  cell        pin  edge   OpenSTA delay  slew   ngspice delay  slew   difference delay  slew"
        set k 0
        foreach r $rows {
            dict with r {
                puts [format "  %-5d  %-10s  %-3s  %-4s   %13.1f  %5.1f   %13.1f  %5.1f   %+16.1f  %+5.1f" $k $cell $pin $edge \
                    $sta_delay $sta_slew $spice_delay $spice_slew [expr {$sta_delay - $spice_delay}] [expr {$sta_slew - $spice_slew}]]
            }
            incr k
        }
        lassign [path $rows] spice sta difference percent
        puts [format "  path: ngspice %.1f ns, OpenSTA %.1f ns, difference %+.1f ns (%+.2f%%)" $spice $sta $difference $percent]
    }

    # Run OpenSTA on a chain in FOLDER; its stages
    proc run_sta {chain grid folder} {
        set verilog [file join $folder chain.v]
        deck::write $verilog [verilog $chain]
        set script [file join $folder sta.tcl]
        deck::write $script [sta_script $chain $grid $verilog]
        set sta [auto_execok sta]
        if {$sta eq ""} { error "chain: no sta on PATH" }
        if {[catch {exec {*}$sta -no_init -no_splash -exit $script < /dev/null 2>@1} text]} {
            error "chain: OpenSTA failed on $script: $text"
        }
        deck::write [file join $folder sta.log] $text
        return [sta_stages $chain [read_sta $text]]
    }

    # Run ngspice on a chain in FOLDER; its stages and the run's figures
    proc run_spice {chain corner grid folder} {
        variable cpu
        set vdd [dict get [deck::corner $corner [file join $deck::root signoff ag.limits.toml]] vdd]
        set deckfile [file join $folder chain.sp]
        deck::write $deckfile [spice_deck $chain $corner $grid]
        set r [run::ngspice $deckfile "chain: chain [dict get $chain index] at $corner"]
        set cpu [expr {$cpu + [dict get $r cpu]}]
        set f [open [dict get $r log] r]
        set text [read $f]
        close $f
        return [list [read_spice $text $chain $grid $vdd [times $chain $grid]] $r]
    }

    # Run one chain at a corner in its own folder; dict of each launch's
    # rows
    proc run_chain {chain corner grid folder} {
        file delete -force $folder
        file mkdir $folder
        deck::write [file join $folder chain.txt] "chain [dict get $chain index]\n[describe $chain]\n"
        puts "chain: chain [dict get $chain index] at $corner: OpenSTA"
        set sta [run_sta $chain $grid $folder]
        puts "chain: chain [dict get $chain index] at $corner: ngspice"
        lassign [run_spice $chain $corner $grid $folder] spice r
        puts "chain: chain [dict get $chain index] at $corner: [dict get $r points] time points, [dict get $r cpu] s CPU"
        set out [dict create]
        foreach launch {rise fall} {
            dict set out $launch [compare $chain $sta $spice $launch]
        }
        return $out
    }

    # Stage differences of each cell and output edge over RESULTS (a list
    # of each launch's rows): rows of cell, edge, stages, and the sums of
    # ngspice's delays, the delay differences, ngspice's slews and the
    # slew differences, ns
    proc by_cell {results} {
        set sums [dict create]
        foreach rows $results {
            foreach r $rows {
                set key [list [dict get $r cell] [dict get $r edge]]
                if {![dict exists $sums $key]} { dict set sums $key {0 0.0 0.0 0.0 0.0} }
                lassign [dict get $sums $key] n delay difference slew slew_difference
                dict with r {
                    dict set sums $key [list [incr n] [expr {$delay + $spice_delay}] \
                        [expr {$difference + $sta_delay - $spice_delay}] [expr {$slew + $spice_slew}] \
                        [expr {$slew_difference + $sta_slew - $spice_slew}]]
                }
            }
        }
        set out {}
        foreach key [lsort [dict keys $sums]] {
            lassign $key cell edge
            lassign [dict get $sums $key] n delay difference slew slew_difference
            lappend out [dict create cell $cell edge $edge stages $n delay $delay difference $difference \
                slew $slew slew_difference $slew_difference]
        }
        return $out
    }

    # The work tree's commit, with a note where it has uncommitted changes
    proc commit {} {
        variable root
        if {[catch {exec git -C $root rev-parse --short HEAD} hash]} { return "no commit" }
        if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} { return $hash }
        return [expr {$changes eq "" ? $hash : "$hash with uncommitted changes"}]
    }

    # Run every chain at a corner; print each and write the summary
    proc main {corner} {
        variable build
        variable seed
        variable count
        variable stages
        variable cpu
        set grid [grid $corner]
        set list [chains $seed $count $stages]
        puts "chain: $corner: $count chains of $stages stages after an ag_inv_1, seed $seed, input slew [dict get $grid slew] ns"
        # Leave no summary of an earlier run behind a failed one
        file delete -force [file join $build $corner summary.md]
        set lines {}
        set results {}
        set worsts {}
        # Run each chain, print its stages and keep its paths
        foreach chain $list {
            set c [dict get $chain index]
            puts "chain: chain $c:\n[describe $chain]"
            set out [run_chain $chain $corner $grid [file join $build $corner chain$c]]
            set items {}
            foreach launch {rise fall} {
                set rows [dict get $out $launch]
                lappend results $rows
                print $chain $corner $grid $launch $rows
                lassign [path $rows] spice sta difference percent
                lappend items [list $launch $difference]
                set counts [dict create]
                foreach stage [dict get $chain stages] { dict incr counts [string range [dict get $stage cell] 3 end-2] }
                lappend lines [format "| %d | %s | %s | %.1f | %.1f | %+.1f | %+.2f |" $c \
                    [join [lmap {k v} [lsort -stride 2 $counts] {format "%d %s" $v $k}] {, }] $launch $spice $sta $difference $percent]
            }
            lassign [worst $items] launch difference
            puts [format "chain: chain %d at %s: the worst launch is the %s, %+.1f ns" $c $corner $launch $difference]
            lappend worsts [list "chain $c $launch" $difference]
        }
        # Tabulate the paths, then the stages by cell and output edge
        lassign [worst $worsts] label difference
        set summary [list "Chains at $corner (tclsh studies/chain/chain.tcl $corner, commit [commit]):" "" \
            "| chain | gates | launch | ngspice ns | OpenSTA ns | difference ns | difference % |" \
            "|---|---|---|---|---|---|---|" {*}$lines "" \
            [format "Worst at %s: %s, %+.1f ns" $corner $label $difference] "" \
            "| cell | output edge | stages | ngspice delay ns | OpenSTA - ngspice ns | delay % | slew % |" \
            "|---|---|---|---|---|---|---|"]
        foreach r [by_cell $results] {
            dict with r {
                lappend summary [format "| %s | %s | %d | %.1f | %+.1f | %+.2f | %+.2f |" $cell $edge $stages $delay \
                    $difference [expr {100.0 * $difference / $delay}] [expr {100.0 * $slew_difference / $slew}]]
            }
        }
        lappend summary "" [format "ngspice CPU at %s: %.1f s" $corner $cpu]
        puts [join $summary \n]
        deck::write [file join $build $corner summary.md] [join $summary \n]\n
    }
}

# Run the chains at one corner, or print them
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh studies/chain/chain.tcl CORNER | chains"
        exit 1
    }
    if {[catch {
        if {[lindex $argv 0] eq "chains"} {
            puts [chain::listing]
        } else {
            chain::main [lindex $argv 0]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
