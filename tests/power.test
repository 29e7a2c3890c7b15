# Liberty in OpenSTA

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]
source [agtest::path char libread.tcl]

# Run OpenSTA on the committed Liberty files: report_power on small
# netlists of the cells, compared with a hand figure from the tables;
# write_sdf's conditions; the maximum transition the files state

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
# fall_power (pJ) at the point, and the switching power the toggle rate
# times C VDD^2 / 2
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

agtest::finish
