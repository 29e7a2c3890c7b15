# Liberty in OpenSTA

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]
source [agtest::path char libread.tcl]
source [agtest::path char run.tcl]

# Run OpenSTA on the committed Liberty files: report_power on small
# netlists of the cells, compared with a hand figure from the tables;
# write_sdf's conditions; the maximum transition the files state.  Then
# one net's energy: ag_inv_1 into four ag_inv_1 inputs and 1 fF, drawn and
# extracted afresh and run in ngspice, against report_power on the
# committed Liberty and on one written from tests/cases/power/, whose pin
# capacitance is delay-equivalent and whose inputs carry internal energy

set corners {ss_025C_0v50 tt_025C_0v50}

proc write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc library {corner} { agtest::path lib ag_$corner.lib }

# Run an OpenSTA script on a netlist of a library's cells; {exitcode output}
proc sta {lib verilog script} {
    set sta [agtest::need_tool sta]
    set dir [agtest::tmpdir sta]
    write_text [file join $dir top.v] $verilog
    write_text [file join $dir run.tcl] "read_liberty $lib\nread_verilog [file join $dir top.v]\nlink_design top\n$script\n"
    agtest::run $sta -no_init -no_splash -exit [file join $dir run.tcl] < /dev/null
}

# An instance's internal, switching, leakage and total power (W) from
# report_power -instances; an error when OpenSTA failed or printed no row
proc instance_power {code log instance} {
    if {$code != 0 || [regexp -line {^.*(Error|Warning).*$} $log line]} {
        error "OpenSTA failed (exit $code): [expr {[info exists line] ? $line : $log}]"
    }
    set number {[-+]?[0-9.]+(?:e[-+]?[0-9]+)?}
    if {![regexp -line "^\\s*($number)\\s+($number)\\s+($number)\\s+($number)\\s+$instance\\s*$" $log -> internal switching leakage total]} {
        error "report_power printed no row for $instance:\n$log"
    }
    return [list $internal $switching $leakage $total]
}

set inverter {module top (a, y);
  input a;
  output y;
  ag_inv_1 u1 (.A(a), .Y(y));
endmodule
}

set three {module top (a, b, y, x);
  input a, b;
  output y, x;
  wire n;
  ag_inv_1 u1 (.A(a), .Y(n));
  ag_nand2_1 u2 (.A(n), .B(b), .Y(y));
  ag_xor2_1 u3 (.A(n), .B(b), .X(x));
endmodule
}

# The inverter's figures at the second slew and fourth load of the tables
# (apart from the diagonal, so a transposed table reads otherwise), with A
# toggling 0.2 times in a 10000 ns clock period: {internal switching}, W
set slew_point 2
set load_point 4
set activity 0.2
set period 10000.0
proc inverter_power {lib} {
    global inverter slew_point load_point activity period
    set parsed [libread::read $lib]
    set table [dict get [lindex [libread::timings $parsed ag_inv_1] 0] tables cell_rise]
    set slew [lindex [libread::index $parsed $table 1] [expr {$slew_point - 1}]]
    set load [lindex [libread::index $parsed $table 2] [expr {$load_point - 1}]]
    lassign [sta $lib $inverter [join [list \
        "create_clock -name clock -period $period" \
        "set_input_transition $slew \[all_inputs\]" \
        "set_load $load \[get_ports y\]" \
        "set_power_activity -input_ports a -activity $activity" \
        "report_power -instances \[get_cells u1\] -digits 6"] \n]] code log
    lassign [instance_power $code $log u1] internal switching
    return [list $internal $switching]
}

# The hand figure: each toggle of A is one output edge, half of them rising,
# so the internal power is the toggle rate times the mean of rise_power and
# fall_power (pJ) at the point, the output's and A's own, and the switching
# power the toggle rate times C VDD^2 / 2
proc hand_power {lib} {
    global slew_point load_point activity period
    set parsed [libread::read $lib]
    set cell [libread::cell $parsed ag_inv_1]
    set energy 0.0
    foreach pin [libread::groups $cell pin Y] {
        foreach power [libread::groups $pin internal_power] {
            foreach g [dict get $power groups] {
                set energy [expr {$energy + [libread::value $parsed $g $slew_point $load_point]}]
            }
        }
    }
    # Add A's own input energy, one edge a toggle of A like the output's:
    # its tables are one row over the input transition
    foreach pin [libread::groups $cell pin A] {
        foreach power [libread::groups $pin internal_power] {
            foreach g [dict get $power groups] {
                set energy [expr {$energy + [libread::value $parsed $g 1 $slew_point]}]
            }
        }
    }
    set table [dict get [lindex [libread::timings $parsed ag_inv_1] 0] tables cell_rise]
    set load [lindex [libread::index $parsed $table 2] [expr {$load_point - 1}]]
    set vdd [libread::attr $parsed nom_voltage]
    set rate [expr {$activity / ($period * 1e-9)}]
    return [list [expr {$rate * $energy / 2 * 1e-12}] [expr {$rate * $load * 1e-12 * $vdd * $vdd / 2}]]
}

proc percent {a b} { expr {100.0 * ($a - $b) / abs($b)} }

puts "power: report_power against the hand figure"

foreach corner $corners {
    test power-1.$corner "$corner: ag_inv_1's internal and switching power in report_power are the hand figure within 0.1%" -body {
        lassign [inverter_power [library $corner]] internal switching
        lassign [hand_power [library $corner]] hand_internal hand_switching
        puts [format "power: %s ag_inv_1: internal %.6g W (hand %.6g W), switching %.6g W (hand %.6g W)" \
                  $corner $internal $hand_internal $switching $hand_switching]
        list [expr {abs([percent $internal $hand_internal]) <= 0.1}] [expr {abs([percent $switching $hand_switching]) <= 0.1}]
    } -result {1 1}
}

foreach corner $corners {
    test power-2.$corner "$corner: report_power runs on the three cells and prints a row for each" -body {
        lassign [sta [library $corner] $three [join [list \
            "create_clock -name clock -period $period" \
            "set_input_transition 100 \[all_inputs\]" \
            "set_load 0.0124 \[all_outputs\]" \
            "set_power_activity -input -activity $activity" \
            "report_power -instances \[get_cells *\] -digits 6"] \n]] code log
        set rows {}
        foreach instance {u1 u2 u3} {
            lassign [instance_power $code $log $instance] internal switching leakage total
            lappend rows [expr {$total > 0}]
        }
        set rows
    } -result {1 1 1}
}

# A power template on input_net_transition is what OpenSTA 3.1 refuses
# ("unsupported table axes"): a copy of the ss file with it must fail
test power-3.1 {a copy of the ss Liberty whose power template reads input_net_transition fails the comparison} -body {
    set text [read_text [library ss_025C_0v50]]
    set n [regsub {(power_lut_template \("energy_template"\) \{\s*variable_1 : )input_transition_time} $text {\1input_net_transition} text]
    set copy [write_text [file join [agtest::tmpdir copy] ag_ss_025C_0v50.lib] $text]
    list $n [catch {inverter_power $copy} message] [string match {OpenSTA failed*} $message]
} -result {1 1 1}

test power-3.2 {a report with no row for the instance, or a failed run, fails} -body {
    list [catch {instance_power 0 "Internal Switching\n1e-12 2e-12 3e-12 6e-12 u2" u1} a] \
        [catch {instance_power 1 "" u1} b] [string match {report_power printed no row for u1*} $a]
} -result {1 1 1}

puts "power: write_sdf and the maximum transition"

foreach corner $corners {
    test power-4.$corner "$corner: write_sdf gives each xor2 arc its condition and no unconditioned xor2 path" -body {
        set sdf [file join [agtest::tmpdir sdf] top.sdf]
        lassign [sta [library $corner] $three "write_sdf $sdf"] code log
        set text [read_text $sdf]
        set u3 [string range $text [string first {(INSTANCE u3)} $text] end]
        list $code [lsort [regexp -all -inline {COND [^\s]+\s+\(IOPATH [AB] X} $u3]] \
            [regexp -all {\n\s*\(IOPATH [AB] X} $u3]
    } -result [list 0 [lsort {{COND B==1'b1
     (IOPATH A X} {COND B==1'b0
     (IOPATH A X} {COND A==1'b1
     (IOPATH B X} {COND A==1'b0
     (IOPATH B X}}] 4]
}

# The limit is the last slew index: an input edge at it passes, one a
# picosecond past it is a violation
proc slew_violators {corner edge} {
    global three
    lassign [sta [library $corner] $three [join [list \
        "set_input_transition $edge \[all_inputs\]" \
        "set_load 0.0031 \[all_outputs\]" \
        "report_check_types -max_slew -violators"] \n]] code log
    if {$code != 0} { error "OpenSTA exit $code:\n$log" }
    return [lsort [regexp -all -inline -line {^u\d/[AB]\M} $log]]
}

foreach corner $corners {
    test power-5.$corner "$corner: the inputs' maximum transition is the last slew index, just past it a violation" -body {
        set parsed [libread::read [library $corner]]
        set table [dict get [lindex [libread::timings $parsed ag_inv_1] 0] tables cell_rise]
        set last [lindex [libread::index $parsed $table 1] end]
        list [libread::attr $parsed default_max_transition] [expr {[libread::attr $parsed default_max_transition] == $last}] \
            [slew_violators $corner $last] [slew_violators $corner [expr {$last + 0.001}]]
    } -match glob -result {* 1 {} {u1/A u2/B u3/B}}
}

# --- one net's energy -------------------------------------------------------

puts "power: one net's energy, ngspice against report_power"

# The net: a driving ag_inv_1 into four ag_inv_1 inputs and 1 fF of wire.
# Its input edge is the characteriser's shape at the Liberty's third slew
# index, one edge every half period of 20 slews, so every node settles
set wire 0.001
set net_slew_point 3
set half_slews 20
# Greatest difference, in percent, of report_power from ngspice
set net_limit 5.0

proc case {name} { agtest::path tests cases power $name }

set net_verilog {module top (a, y1, y2, y3, y4);
  input a;
  output y1, y2, y3, y4;
  wire n;
  ag_inv_1 driver (.A(a), .Y(n));
  ag_inv_1 load1 (.A(n), .Y(y1));
  ag_inv_1 load2 (.A(n), .Y(y2));
  ag_inv_1 load3 (.A(n), .Y(y3));
  ag_inv_1 load4 (.A(n), .Y(y4));
endmodule
}

# Draw and extract ag_inv_1 as `make extract` does, in a copy of signoff/
# and cdl/, as tests/char.test does; return the folder of ag_inv_1.spice
set extracted ""
proc extracted {} {
    global extracted
    if {$extracted ne ""} { return $extracted }
    set magic [agtest::need_tool magic]
    set signoff [agtest::need_tool signoff]
    set rc [agtest::need_file [file join [agtest::pdk_root] sky130A libs.tech magic sky130A.magicrc] "the kit's magicrc"]
    set root [agtest::tmpdir tree]
    foreach d {signoff cdl} { file copy [agtest::path $d] [file join $root $d] }
    set here [pwd]
    cd $root
    puts "power: drawing ag_inv_1 in $root"
    lassign [agtest::run $magic -dnull -noconsole -rcfile $rc \
                 [agtest::path cells ag_inv_1 ag_inv_1.tcl] [file join $root build] < /dev/null] code log
    if {$code != 0 || ![file exists [file join $root build gds ag_inv_1.gds]]} {
        cd $here
        error "magic on cells/ag_inv_1/ag_inv_1.tcl exited $code and wrote no GDS:\n[string range $log end-2000 end]"
    }
    puts "power: extracting ag_inv_1"
    lassign [agtest::run $signoff extract signoff/ag.toml ag_inv_1 \
                 --to [file join $root extracted] --out [file join $root report]] code log
    cd $here
    set net [file join $root extracted ag_inv_1.spice]
    if {$code != 0 || ![file isfile $net]} {
        error "signoff extract exited $code and wrote no ag_inv_1.spice:\n$log"
    }
    set extracted [file dirname $net]
    return $extracted
}

# The net's input slew and half period at a corner, ns
proc net_timing {corner} {
    global net_slew_point half_slews
    set parsed [libread::read [library $corner]]
    set table [dict get [lindex [libread::timings $parsed ag_inv_1] 0] tables cell_rise]
    set slew [lindex [libread::index $parsed $table 1] [expr {$net_slew_point - 1}]]
    return [list $slew [format %.6g [expr {$half_slews * $slew}]]]
}

# One ag_inv_1 of the deck, its ports in the cell's order
proc inverter_line {name in out} {
    set nets [dict create A $in Y $out VGND vgnd VNB vnb VPB vpb VPWR vpwr]
    return "x$name [lmap p [cells::ports ag_inv_1] { dict get $nets $p }] ag_inv_1\n"
}

# The net's deck: each input level's leakage, then one cycle, the input
# rising at t1 and falling at t2
proc net_deck {corner extracted slew half} {
    global wire
    set c [deck::corner $corner [agtest::path signoff ag.limits.toml]]
    set vdd [dict get $c vdd]
    set s [deck::head "ag_inv_1 into four ag_inv_1 and 1 fF at $corner" $c \
               [deck::models sky130A] [deck::netlist ag_inv_1 $extracted]]
    # Take the net's charge through a 0 V source at the driver's output
    append s [inverter_line driver a driven]
    append s "vnet driven n 0\n"
    for {set i 1} {$i <= 4} {incr i} { append s [inverter_line load$i n y$i] }
    append s "cwire n 0 [deck::figure [expr {$wire * 1e-12}]]\n"
    append s "va a 0 pwl(0 0 1 0)\n"
    append s ".control\n"
    foreach level {0 1} {
        set v [expr {$level * $vdd}]
        append s "alter @va\[pwl\] = \[ 0 $v 1 $v \]\n"
        append s "op\n"
        append s "let power = -v(vpwr)*i(vvpwr)-v(vpb)*i(vvpb)\n"
        append s "echo \"LEAK $level \$&power\"\n"
        append s "destroy all\n"
    }
    set slew [expr {$slew * 1e-9}]
    set half [expr {$half * 1e-9}]
    lassign [deck::edges $slew [expr {$half - [deck::edge_length $slew]}]] t1 t2 end
    append s "alter @va\[pwl\] = \[ 0 0 [deck::edge_points $t1 $slew $vdd 1]\
[deck::edge_points $t2 $slew $vdd 0] [deck::figure [expr {$end * 2}]] 0 \]\n"
    set step [deck::figure [expr {$slew / 20}]]
    append s "tran $step [deck::figure $end] 0 $step\n"
    foreach k {1 2} from [list $t1 $t2] to [list $t2 $end] {
        set window "FROM=[deck::figure $from] TO=[deck::figure $to]"
        append s "meas tran supply$k INTEG i(vvpwr) $window\n"
        append s "meas tran well$k INTEG i(vvpb) $window\n"
        append s "meas tran net_end$k FIND v(n) AT=[deck::figure [expr {$to * 0.999}]]\n"
        append s "meas tran load_end$k FIND v(y1) AT=[deck::figure [expr {$to * 0.999}]]\n"
    }
    append s "meas tran net2 INTEG i(vnet) FROM=[deck::figure $t2] TO=[deck::figure $end]\n"
    append s "echo \"NET supply1 \$&supply1 supply2 \$&supply2 well1 \$&well1 well2 \$&well2\
net2 \$&net2 net_end1 \$&net_end1 net_end2 \$&net_end2 load_end1 \$&load_end1 load_end2 \$&load_end2\"\n"
    append s "rusage all\n.endc\n.end\n"
    return $s
}

# The simulated energies a cycle, J, from a net deck's log: from every
# supply less leakage (total), and VDD times the charge into the net over
# its rising half (net).  A missing, repeated or garbled line, a failed
# meas and a node that did not settle are errors.
proc net_energy {log vdd half} {
    if {![file isfile $log]} { error "no ngspice log $log" }
    set names {supply1 supply2 well1 well2 net2 net_end1 net_end2 load_end1 load_end2}
    set leak [dict create]
    set net ""
    foreach line [split [read_text $log] \n] {
        set line [string trim $line]
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            LEAK {
                if {[llength $words] != 3 || [lindex $words 1] ni {0 1} || ![deck::finite [lindex $words 2]]} {
                    error "unparsed line '$line'"
                }
                if {[dict exists $leak [lindex $words 1]]} { error "a second LEAK [lindex $words 1] line" }
                dict set leak [lindex $words 1] [lindex $words 2]
            }
            NET {
                if {$net ne ""} { error "a second NET line" }
                if {[llength $words] != 2 * [llength $names] + 1} { error "unparsed line '$line'" }
                set net [dict create]
                foreach name $names {key value} [lrange $words 1 end] {
                    if {$key ne $name || ![deck::finite $value]} { error "unparsed line '$line' (at '$name')" }
                    dict set net $key $value
                }
            }
        }
    }
    foreach level {0 1} {
        if {![dict exists $leak $level]} { error "no LEAK $level line in $log" }
    }
    if {$net eq ""} { error "no NET line in $log" }
    dict with net {
        set high [expr {0.95 * $vdd}]
        set low [expr {0.05 * $vdd}]
        if {!($net_end1 <= $low && $net_end2 >= $high && $load_end1 >= $high && $load_end2 <= $low)} {
            error "a node did not settle: n $net_end1 V, $net_end2 V; y1 $load_end1 V, $load_end2 V"
        }
        set half [expr {$half * 1e-9}]
        set total [expr {-$vdd * ($supply1 + $well1) - [dict get $leak 1] * $half
                         - $vdd * ($supply2 + $well2) - [dict get $leak 0] * $half}]
        return [dict create total $total net [expr {$vdd * $net2}]]
    }
}

# The simulated energies at a corner, run once
set simulations [dict create]
proc simulated {corner} {
    global simulations
    if {[dict exists $simulations $corner]} { return [dict get $simulations $corner] }
    lassign [net_timing $corner] slew half
    set folder [agtest::tmpdir net_$corner]
    set deck [file join $folder net.sp]
    deck::write $deck [net_deck $corner [extracted] $slew $half]
    set run [run::ngspice $deck "power: $corner"]
    puts "power: $corner ngspice: [dict get $run points] time points, [dict get $run cpu] s CPU"
    set vdd [dict get [deck::corner $corner [agtest::path signoff ag.limits.toml]] vdd]
    set figures [net_energy [dict get $run log] $vdd $half]
    dict set simulations $corner $figures
    return $figures
}

# report_power's row of each of the five cells on LIB: {internal switching
# leakage total} by instance, W
proc net_rows {lib slew half} {
    global net_verilog wire
    lassign [sta $lib $net_verilog [join [list \
        "create_clock -name clock -period $half" \
        "set_input_transition $slew \[get_ports a\]" \
        "set_load $wire \[get_nets n\]" \
        "set_power_activity -input_ports a -activity 1" \
        "report_power -instances \[get_cells *\] -digits 6"] \n]] code log
    set rows [dict create]
    foreach instance {driver load1 load2 load3 load4} {
        dict set rows $instance [instance_power $code $log $instance]
    }
    return $rows
}

# A copy of LIB without its input pins' internal_power groups: {path count}
proc without_input_energy {lib} {
    set text [read_text $lib]
    set n [regsub -all {\n      internal_power \(\) \{\n        rise_power \("input_energy_template"\).*?\n      \}} $text {} text]
    set path [write_text [file join [agtest::tmpdir bare] [file tail $lib]] $text]
    return [list $path $n]
}

# report_power's energies a cycle, J, on LIB: the five cells' internal and
# switching energy (total), the net's switching energy and its loads' input
# energy (net), and one load's input energy (input).  An input's energy is
# its cell's internal energy less that on a copy of LIB without input
# energy.  The total leaves out the driver's input energy, which the ideal
# source pays in ngspice.
proc reported {lib slew half} {
    set with [net_rows $lib $slew $half]
    set without [net_rows [lindex [without_input_energy $lib] 0] $slew $half]
    set cycle [expr {2 * $half * 1e-9}]
    set input [dict create]
    set total 0.0
    dict for {instance row} $with {
        lassign $row internal switching
        dict set input $instance [expr {$internal - [lindex [dict get $without $instance] 0]}]
        set total [expr {$total + $internal + $switching}]
    }
    set total [expr {$total - [dict get $input driver]}]
    set net [lindex [dict get $with driver] 1]
    foreach instance {load1 load2 load3 load4} { set net [expr {$net + [dict get $input $instance]}] }
    return [dict create total [expr {$total * $cycle}] net [expr {$net * $cycle}] \
                input [expr {[dict get $input load1] * $cycle}]]
}

# Whether A lies within LIMIT percent of B
proc within {a b limit} { expr {abs([percent $a $b]) <= $limit} }

# Compare report_power on LIB with ngspice at CORNER: {total-ok net-ok},
# each figure printed
proc compared {corner lib what} {
    global net_limit
    lassign [net_timing $corner] slew half
    set sim [simulated $corner]
    set sta [reported $lib $slew $half]
    foreach key {total net} {
        puts [format "power: %s %s: %s %.4g fJ in ngspice, %.4g fJ in report_power (%+.2f%%)" \
                  $corner $what $key [expr {[dict get $sim $key] * 1e15}] [expr {[dict get $sta $key] * 1e15}] \
                  [percent [dict get $sta $key] [dict get $sim $key]]]
    }
    list [within [dict get $sta total] [dict get $sim total] $net_limit] \
        [within [dict get $sta net] [dict get $sim net] $net_limit]
}

# Write a Liberty from data files with char/liberty.tcl: {exitcode output path}
proc written {args} {
    set out [file join [agtest::tmpdir lib] case.lib]
    lassign [agtest::run [info nameofexecutable] [agtest::path char liberty.tcl] \
                 -lef [agtest::path lef] $out {*}$args] code log
    return [list $code $log $out]
}

# The case Liberty at a corner, from tests/cases/power/
proc case_library {corner} {
    set data [case ag_inv_1_[lindex [split $corner _] 0].data]
    lassign [written $data] code log out
    if {$code != 0} { error "char/liberty.tcl failed on $data:\n$log" }
    return $out
}

foreach corner $corners {
    test power-6.$corner "$corner: with the committed Liberty, report_power gives the net's and the five cells' energy a cycle within 5% of ngspice's" -body {
        compared $corner [library $corner] committed
    } -result {1 1}
}

foreach corner $corners {
    test power-7.$corner "$corner: with the case Liberty, pin capacitance at 0.85 of charge and the rest as input energy, the same within 5%" -body {
        compared $corner [case_library $corner] case
    } -result {1 1}
}

# Plant the shortfall: a pin capacitance below the charge over swing with no
# input energy books the net 8% to 18% short, which the net's comparison
# must catch
foreach corner $corners {
    test power-8.1.$corner "$corner: the case Liberty without its input energy fails the net's comparison" -body {
        lassign [without_input_energy [case_library $corner]] bare n
        list $n [compared $corner $bare "case without input energy"]
    } -match glob -result {1 {* 0}}
}

# A copy of LIB with every input pin's capacitances scaled by RATIO: {path count}
proc scaled_capacitance {lib ratio} {
    set lines {}
    set n 0
    foreach line [split [read_text $lib] \n] {
        if {[regexp {^(\s+(?:rise_|fall_)?capacitance : )(\S+);$} $line -> head value]} {
            set line "$head[format %.6g [expr {$value * $ratio}]];"
            incr n
        }
        lappend lines $line
    }
    set path [write_text [file join [agtest::tmpdir scaled] [file tail $lib]] [join $lines \n]]
    return [list $path $n]
}

foreach ratio {0.90 0.81} {
    test power-8.2.$ratio "tt: the committed Liberty with the pin capacitance at $ratio of charge and no input energy fails the net's comparison" -body {
        lassign [scaled_capacitance [library tt_025C_0v50] $ratio] scaled n
        list $n [compared tt_025C_0v50 $scaled "capacitance at $ratio"]
    } -match glob -result {15 {* 0}}
}

foreach corner $corners {
    test power-9.$corner "$corner: one load's input energy a cycle in report_power is the case data's rise and fall charge less twice the greater capacitance, times VDD^2 / 2, within 0.1%" -body {
        set data [read_text [case ag_inv_1_[lindex [split $corner _] 0].data]]
        set entry [lindex [dict get $data capacitance] 0]
        set vdd [dict get $data vdd]
        set stated [expr {max([dict get $entry delay_rise], [dict get $entry delay_fall])}]
        set hand [expr {([dict get $entry rise] + [dict get $entry fall] - 2 * $stated) * 1e-12 * $vdd * $vdd / 2}]
        lassign [net_timing $corner] slew half
        set input [dict get [reported [case_library $corner] $slew $half] input]
        puts [format "power: %s load1's input energy %.6g fJ a cycle (hand %.6g fJ)" $corner \
                  [expr {$input * 1e15}] [expr {$hand * 1e15}]]
        within $input $hand 0.1
    } -result 1
}

puts "power: the Liberty writer on delay-equivalent figures"

# The tt case data with its capacitance entries replaced by ENTRIES
proc case_data {entries} {
    set data [read_text [case ag_inv_1_tt.data]]
    dict set data capacitance $entries
    set path [file join [agtest::tmpdir data] ag_inv_1.data]
    set f [open $path w]
    dict for {key value} $data { puts $f [list $key $value] }
    close $f
    return $path
}

# Write from ENTRIES: {exitcode first-line-of-output file-left}
proc write_entries {entries} {
    lassign [written [case_data $entries]] code log out
    return [list $code [lindex [split $log \n] 0] [file exists $out]]
}

set good {pin A side {} rise 0.0033 fall 0.0032 delay_rise 0.0027 delay_fall 0.0028}

test power-10.1 {a garbled delay-equivalent figure fails the writer, naming it, and leaves no file} -body {
    write_entries [list [dict replace $good delay_rise 0.0027x]]
} -result {1 {liberty: ag_inv_1: capacitance A side {} delay_rise: '0.0027x' is not a finite number} 0}

test power-10.2 {an entry with no delay_fall fails the writer and leaves no file} -body {
    write_entries [list [dict remove $good delay_fall]]
} -match glob -result {1 {liberty: ag_inv_1: capacitance entry '*' has no 'delay_fall'} 0}

test power-10.3 {of two entries, one without delay-equivalent figures fails the writer} -body {
    write_entries [list $good [dict remove $good delay_rise delay_fall]]
} -match glob -result {1 {liberty: ag_inv_1: capacitance entry '*' has no 'delay_rise'} 0}

test power-10.4 {a delay-equivalent figure of 0 fails the writer; one of 1e-9 pF passes} -body {
    list [write_entries [list [dict replace $good delay_fall 0]]] \
        [lindex [write_entries [list [dict replace $good delay_fall 1e-9]]] 0]
} -match glob -result {{1 {liberty: ag_inv_1: capacitance A side {} delay_fall: '0' is not positive} 0} 0}

# Pin A's capacitance lines and input energies (pJ) in a Liberty from ENTRIES
proc pin_figures {entries} {
    lassign [written [case_data $entries]] code log out
    if {$code != 0} { error $log }
    set parsed [libread::read $out]
    set pin [lindex [libread::groups [libread::cell $parsed ag_inv_1] pin A] 0]
    set out [list [libread::attr $pin capacitance] [libread::attr $pin rise_capacitance] [libread::attr $pin fall_capacitance]]
    foreach power [libread::groups $pin internal_power] {
        foreach g [dict get $power groups] {
            lappend out [dict get $g type] [lsort -unique [lindex [libread::rows $parsed $g] 0]]
        }
    }
    return $out
}

test power-10.5 {the pin states the delay-equivalent figures, and each edge's input energy is half of its charge less the greater figure, times VDD^2} -body {
    pin_figures [list $good]
} -result {0.0028 0.0027 0.0028 rise_power 6.25e-5 fall_power 5e-5}

# The greatest charge and the greatest delay-equivalent figure of each edge
# over two side states, whichever comes first
set other {pin A side {} rise 0.0030 fall 0.0034 delay_rise 0.0029 delay_fall 0.0026}
test power-10.6 {of two entries the greatest charge and delay-equivalent figure are taken, each edge apart} -body {
    pin_figures [list $good $other]
} -result {0.0029 0.0029 0.0028 rise_power 5e-5 fall_power 6.25e-5}

test power-10.7 {the same with the entries in the other order} -body {
    pin_figures [list $other $good]
} -result {0.0029 0.0029 0.0028 rise_power 5e-5 fall_power 6.25e-5}

test power-10.8 {data without delay-equivalent figures, as written before the pin-load bench, fails the writer} -body {
    write_entries [list [dict remove $good delay_rise delay_fall]]
} -match glob -result {1 {liberty: ag_inv_1: capacitance entry '*' has no 'delay_rise'} 0}

puts "power: the net comparison's reader and limit"

# A NET log of the figures FIGURES (name value ...) with the LEAK lines
proc net_log {figures {leak {LEAK 0 1e-11 LEAK 1 1e-11}}} {
    set text ""
    foreach {kind level power} $leak { append text "$kind $level $power\n" }
    append text "NET $figures\n"
    write_text [file join [agtest::tmpdir log] net.log] $text
}

set settled {supply1 -4e-15 supply2 -7e-15 well1 -3e-16 well2 3e-16 net2 7e-15 net_end1 0.001 net_end2 0.499 load_end1 0.499 load_end2 0.001}

test power-11.1 {a log's energies: the supplies' less leakage, and VDD times the net's charge} -body {
    set e [net_energy [net_log $settled] 0.5 1000]
    list [format %.6g [expr {[dict get $e total] * 1e15}]] [format %.6g [expr {[dict get $e net] * 1e15}]]
} -result {5.48 3.5}

test power-11.2 {a failed meas, a garbled value, a missing or second NET line and a missing LEAK line fail} -body {
    set failed [string map {{net2 7e-15} {net2 }} $settled]
    set garbled [string map {{net2 7e-15} {net2 7e-1x5}} $settled]
    list [catch {net_energy [net_log $failed] 0.5 1000} a] [string match {unparsed line*} $a] \
        [catch {net_energy [net_log $garbled] 0.5 1000} b] [string match {unparsed line*} $b] \
        [catch {net_energy [write_text [file join [agtest::tmpdir log] net.log] "LEAK 0 1e-11\nLEAK 1 1e-11\n"] 0.5 1000} c] $c \
        [catch {net_energy [net_log "$settled\nNET $settled"] 0.5 1000} d] $d \
        [catch {net_energy [net_log $settled {LEAK 0 1e-11}] 0.5 1000} e] [string match {no LEAK 1 line*} $e]
} -match glob -result {1 1 1 1 1 {no NET line in *} 1 {a second NET line} 1 1}

test power-11.3 {a node 6% of VDD off its rail at a half period's end fails; 5% passes} -body {
    list [catch {net_energy [net_log [string map {{net_end1 0.001} {net_end1 0.03}} $settled]] 0.5 1000} a] $a \
        [catch {net_energy [net_log [string map {{load_end2 0.001} {load_end2 0.025}} $settled]] 0.5 1000}]
} -result {1 {a node did not settle: n 0.03 V, 0.499 V; y1 0.499 V, 0.001 V} 0}

test power-11.4 {the limit: 5% over or under passes, 5.01% over or under fails} -body {
    list [within 105.0 100.0 5.0] [within 95.0 100.0 5.0] [within 105.01 100.0 5.0] [within 94.99 100.0 5.0]
} -result {1 1 0 0}

agtest::finish
