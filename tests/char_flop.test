# Flop characterisation tests

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]
source [agtest::path char run.tcl]
source [agtest::path char liberty.tcl]
source [agtest::path char libread.tcl]

# Check ag_dfxtp_1's sequential characterisation: its entry in
# char/cells.tcl; the lockstep bisection, the trial judge and the 10%
# criterion on made-up trials; the flop reader on the lines of a real tt
# session (tests/cases/char_flop/), intact and broken; the wrong-value
# file; the Liberty of a real data file through char/libread.tcl and
# OpenSTA; the Verilog model under Icarus Verilog.  Then one CLK-to-Q point
# is run again, and the setup, 30% short of it and the wrong-value point
# are simulated again on the schematic's CDL, written afresh, so the file
# needs no build/.

set corner tt_025C_0v50
set vdd 0.5
set options [deck::options [list -scale [agtest::path tests cases char_flop scale_tt.txt]]]

proc case {name} { agtest::path tests cases char_flop $name }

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

# --- the cell's entry ---------------------------------------------------------

test char_flop-1.1 {the flop is sequential and stays out of the combinational lists unless asked} -body {
    list [cells::kind ag_dfxtp_1] [cells::kind ag_inv_1] [expr {"ag_dfxtp_1" in [cells::names]}] \
        [expr {"ag_dfxtp_1" in [cells::names ag {combinational sequential}]}] [cells::ports ag_dfxtp_1]
} -result {sequential combinational 0 1 {CLK D VGND VNB VPB VPWR Q}}

# --- the bisection ------------------------------------------------------------

# A judge whose criterion holds below each bracket's threshold: a dict of
# name and threshold; counts its calls in ::calls
proc threshold_judge {thresholds points} {
    incr ::calls
    set out [dict create]
    dict for {key x} $points {
        set name [lindex $key 0]
        dict set out $key [list [expr {$x < [dict get $thresholds $name]}] [dict create at $x]]
    }
    return $out
}

puts "char_flop: the bisection on made-up thresholds"

test char_flop-2.1 {two brackets in lockstep, ends in either order, each pick the holding point within a step of its own threshold, in 1 + 8 sessions} -body {
    set ::calls 0
    set found [run::bisect {threshold_judge {a 10.0 b -30.0}} {a {100 -100} b {-100 100}} 8]
    set a [lindex [dict get $found a] 0]
    set b [lindex [dict get $found b] 0]
    set step [expr {200.0 / 256}]
    list [expr {$a < 10 && $a >= 10 - $step}] [expr {$b < -30 && $b >= -30 - $step}] $::calls \
        [dict get [lindex [dict get $found a] 1] at]
} -result {1 1 9 *} -match glob

test char_flop-2.2 {the same thresholds given in the other order pick the same points} -body {
    set first [run::bisect {threshold_judge {a 10.0 b -30.0}} {a {100 -100} b {-100 100}} 8]
    set second [run::bisect {threshold_judge {b -30.0 a 10.0}} {b {100 -100} a {-100 100}} 8]
    list [expr {[lindex [dict get $first a] 0] == [lindex [dict get $second a] 0]}] \
         [expr {[lindex [dict get $first b] 0] == [lindex [dict get $second b] 0]}]
} -result {1 1}

test char_flop-2.3 {a bracket whose change lies just past its end fails, naming it; one just inside passes} -body {
    list [catch {run::bisect {threshold_judge {a 100.5}} {a {100 -100}} 8} m] $m \
         [catch {run::bisect {threshold_judge {a 99.5}} {a {100 -100}} 8}] \
         [catch {run::bisect {threshold_judge {a -100.5}} {a {100 -100}} 8} m] $m
} -result {1 {run: a: the bracket 100 to -100 does not hold the change (both ends hold)} 0 1 {run: a: the bracket 100 to -100 does not hold the change (both ends fail)}}

test char_flop-2.4 {a garbled bracket fails} -body {
    list [catch {run::bisect {threshold_judge {a 1}} {a {100}} 8} m] $m \
         [catch {run::bisect {threshold_judge {a 1}} {a {100 nan}} 8} m] $m
} -result {1 {run: bracket a '100' is not two numbers} 1 {run: bracket a '100 nan' is not two numbers}}

# --- the trial judge and the criterion -----------------------------------------

# A trial that captures 1: Q low before, FINAL at the end, CLK-to-Q TCQ ns
proc trial {final tcq {init 0.0}} {
    dict create key t1 captured 1 clk 2.0e-6 d 1.9e-6 q [expr {2.0e-6 + $tcq * 1e-9}] init $init final $final
}

test char_flop-3.1 {the 10% criterion: CLK-to-Q grown by just under 10% holds, just over fails} -body {
    list [lindex [measure::judge [trial 0.5 109.99] $vdd growth 100.0 x] 0] \
         [lindex [measure::judge [trial 0.5 110.01] $vdd growth 100.0 x] 0] \
         [measure::within_growth 110.0 100.0] [measure::within_growth 110.0001 100.0]
} -result {1 0 1 0}

test char_flop-3.2 {a Q that ends at the old value fails the criterion and the wrong-value one; a right one with any growth holds the latter} -body {
    list [lindex [measure::judge [trial 0.0 110.0] $vdd growth 100.0 x] 0] \
         [lindex [measure::judge [trial 0.0 110.0] $vdd wrong 100.0 x] 0] \
         [lindex [measure::judge [trial 0.5 300.0] $vdd wrong 100.0 x] 0]
} -result {0 0 1}

test char_flop-3.3 {an undecided Q fails the run just inside each limit; just outside it is decided} -body {
    set out {}
    foreach v {0.0499 0.0501 0.4499 0.4501} {
        lappend out [catch {measure::judge [trial $v 105.0] $vdd growth 100.0 x} m] $m
    }
    set out
} -result {0 {0 {}} 1 {measure: x, at the end: Q is undecided at 50 mV} 1 {measure: x, at the end: Q is undecided at 450 mV} 0 {1 {tcq 105 d_after_clk -100}}}

test char_flop-3.7 {the wrong-value search takes a Q still undecided at the end for no capture; the Liberty's search fails on it} -body {
    list [measure::judge [trial 0.25 105.0] $vdd wrong 100.0 x] \
         [catch {measure::judge [trial 0.25 105.0] $vdd growth 100.0 x} m] $m \
         [catch {measure::judge [trial nan 105.0] $vdd wrong 100.0 x} m] $m
} -result {{0 {}} 1 {measure: x, at the end: Q is undecided at 250 mV} 1 {measure: x, at the end: Q is 'nan', not a number (a failed meas)}}

test char_flop-3.4 {a first clock that did not load the old value fails, and so does an undecided one} -body {
    list [catch {measure::judge [trial 0.5 105.0 0.5] $vdd growth 100.0 x} m] $m \
         [catch {measure::judge [trial 0.5 105.0 0.2] $vdd growth 100.0 x} m] $m
} -result {1 {measure: x: the first clock did not load Q with 0} 1 {measure: x, before the capture: Q is undecided at 200 mV}}

test char_flop-3.5 {a failed meas (an empty field) fails, naming the field} -body {
    list [catch {measure::judge [dict replace [trial 0.5 105.0] q ""] $vdd growth 100.0 x} m] $m \
         [catch {measure::judge [dict replace [trial "" 105.0]] $vdd growth 100.0 x} m] $m
} -result {1 {measure: x: q is '', not a finite number (a failed meas)} 1 {measure: x, at the end: Q is '', not a number (a failed meas)}}

# Read TRIAL lines of a trial session's log, with a header
proc trial_lines {lines} {
    set path [write_text [file join [agtest::tmpdir trials] t.log] "* trials\n[join $lines \n]\n"]
    measure::trials $path trials
}

test char_flop-3.6 {the trials of a session read; a garbled, repeated or foreign line fails} -body {
    set good "TRIAL key t1 captured 1 clk 2e-06 d 1.9e-06 q 2.1e-06 init 0 final 0.5"
    list [dict get [trial_lines [list $good]] t1 q] \
         [catch {trial_lines [list [string map {final ending} $good]]} m] [string range $m 0 60] \
         [catch {trial_lines [list $good $good]} m] $m \
         [catch {trial_lines [list $good "FLOP slew 1"]} m] [string range $m 0 50]
} -result {2.1e-06 1 {measure: trials: unparsed line 'TRIAL key t1 captured 1 clk 2} 1 {measure: trials: trial t1 twice} 1 {measure: trials: unparsed line 'FLOP slew 1' (expec}}

# --- the flop reader -------------------------------------------------------------

proc case_lines {} { split [string trimright [read_text [case flop_tt.txt]] \n] \n }

# Read the case's lines, edited, as the session's log
proc read_flop {lines} {
    global corner options
    set path [write_text [file join [agtest::tmpdir flop] ag_dfxtp_1.log] "[join $lines \n]\n"]
    measure::flop ag_dfxtp_1 $corner $path [case scale_tt.txt] $options
}

# The case with the line matching GLOB edited by regsub
proc edited {glob pattern replacement} {
    set out {}
    set done 0
    foreach line [case_lines] {
        if {!$done && [string match $glob $line]} {
            regsub -- $pattern $line $replacement line
            set done 1
        }
        lappend out $line
    }
    if {!$done} { error "no line matches $glob" }
    return $out
}

# A field of a FLOP line of the case, by slew and load
proc field {i j name} {
    foreach line [case_lines] {
        if {[string match "FLOP slew $i load $j *" $line]} {
            return [lindex $line [expr {[lsearch -exact $line $name] + 1}]]
        }
    }
}

test char_flop-4.1 {the intact case reads: 49 points, 8 leakage states, 7 clock pulses, both pins' charge} -body {
    set d [read_flop [case_lines]]
    list [llength [dict get $d clock_to_q cell_rise]] [llength [lindex [dict get $d clock_to_q cell_rise] 6]] \
        [llength [dict get $d leakage]] [llength [dict get $d clock_power rise]] \
        [lmap e [dict get $d capacitance] { dict get $e pin }] [dict get $d kind]
} -result {7 7 8 7 {CLK D} sequential}

test char_flop-4.2 {the FO4 point's CLK-to-Q and its rise energy less the clock's pulse match the hand calculation} -body {
    set d [read_flop [case_lines]]
    set leak 0
    foreach e [dict get $d leakage] { if {[dict get $e state] eq {CLK 1 D 1 Q 1}} { set leak [expr {[dict get $e power] * 1e-9}] } }
    set pulse [lindex [dict get $d clock_power rise] 2]
    set hand [expr {(-$vdd * ([field 3 3 supply_q_rise] + [field 3 3 well_q_rise]) - $leak * [field 3 3 window_q_rise]) * 1e12
                    - 0.0124 * $vdd * $vdd - $pulse}]
    set table [lindex [dict get $d clock_to_q rise_power] 2 2]
    list [expr {abs([lindex [dict get $d clock_to_q cell_rise] 2 2] - [field 3 3 delay_rise] * 1e9) < 1e-4}] \
         [expr {abs($table - $hand) <= 1e-4 * abs($hand)}]
} -result {1 1}

test char_flop-4.3 {a missing point, a repeated one, a renamed field, a nan, a failed meas each fail, naming the point} -body {
    set out {}
    set lines [case_lines]
    set k [lsearch -glob $lines "FLOP slew 4 load 5 *"]
    lappend out [catch {read_flop [lreplace $lines $k $k]} m] $m
    lappend out [catch {read_flop [linsert $lines $k [lindex $lines $k]]} m] $m
    lappend out [catch {read_flop [edited "FLOP slew 2 load 6 *" {delay_fall} {delay_fell}]} m] [string range $m 0 58]
    lappend out [catch {read_flop [edited "FLOP slew 2 load 6 *" {(delay_fall) \S+} {\1 nan}]} m] $m
    lappend out [catch {read_flop [edited "FLOP slew 2 load 6 *" {(slew_rise) \S+} {\1}]} m] $m
} -result {1 {measure: ag_dfxtp_1 at tt_025C_0v50: point slew 4 load 5: missing} 1 {measure: ag_dfxtp_1 at tt_025C_0v50: point slew 4 load 5 twice} 1 {measure: ag_dfxtp_1 at tt_025C_0v50: unparsed line 'FLOP sl} 1 {measure: ag_dfxtp_1 at tt_025C_0v50: point slew 2 load 6: delay_fall is 'nan', not a finite number (a failed meas)} 1 {measure: ag_dfxtp_1 at tt_025C_0v50: point slew 2 load 6: slew_rise is '', not a finite number (a failed meas)}}

test char_flop-4.4 {a Q that did not settle after the capture, just past 5%, fails; just inside passes} -body {
    list [catch {read_flop [edited "FLOP slew 5 load 2 *" {(end_q_rise) \S+} {\1 0.4749}]} m] $m \
         [catch {read_flop [edited "FLOP slew 5 load 2 *" {(end_q_rise) \S+} {\1 0.4751}]}]
} -result {1 {measure: ag_dfxtp_1 at tt_025C_0v50: point slew 5 load 2: Q did not settle at 1 after q_rise (ends 0.4749 V)} 0}

test char_flop-4.5 {a missing leakage state or clock pulse fails; a leakage state whose Q is not its own fails} -body {
    set lines [case_lines]
    set k [lsearch -glob $lines "FLOPLEAK state CLK0D1Q1 *"]
    set c [lsearch -glob $lines "CLOCK slew 6 *"]
    list [catch {read_flop [lreplace $lines $k $k]} m] $m [catch {read_flop [lreplace $lines $c $c]} m] $m \
         [catch {read_flop [edited "FLOPLEAK state CLK1D0Q1 *" {q \S+$} {q 0.01}]} m] $m
} -result {1 {measure: ag_dfxtp_1 at tt_025C_0v50: no leakage for state CLK0D1Q1} 1 {measure: ag_dfxtp_1 at tt_025C_0v50: clock pulse at slew 6: missing} 1 {measure: ag_dfxtp_1 at tt_025C_0v50: leakage CLK1D0Q1: Q is at 0.01 V, not at its state}}

# --- the wrong-value file -------------------------------------------------------

proc case_data {} { liberty::read_data [case ag_dfxtp_1_tt.data] }

test char_flop-5.1 {the wrong-value file is written from the data and reads back: 36 points on 3 slews} -body {
    set d [case_data]
    set path [file join [agtest::tmpdir wrong] wrong_value.txt]
    run::write_wrong_value $path ag_dfxtp_1 $corner [dict get $d constraints]
    set read [run::read_wrong_value $path]
    set slews [dict get $d constraints slews]
    list [dict size $read] [expr {[dict get $read [list setup rise [lindex $slews 1] [lindex $slews 1]]]
                                  == [lindex [dict get $d constraints wrong setup rise] 1 1]}]
} -result {36 1}

# The written file with one line edited by regsub, or dropped
proc wrong_edited {pattern replacement} {
    global corner
    set d [case_data]
    set path [file join [agtest::tmpdir wrong] wrong_value.txt]
    run::write_wrong_value $path ag_dfxtp_1 $corner [dict get $d constraints]
    set lines [split [read_text $path] \n]
    set k [lsearch -regexp $lines {^hold fall}]
    if {$replacement eq "drop"} {
        set lines [lreplace $lines $k $k]
    } elseif {$replacement eq "repeat"} {
        set lines [linsert $lines $k [lindex $lines $k]]
    } else {
        regsub -- $pattern [lindex $lines $k] $replacement line
        lset lines $k $line
    }
    write_text $path [join $lines \n]
    catch {run::read_wrong_value $path} m
    return [string map [list $path FILE] $m]
}

test char_flop-5.2 {a garbled, repeated, missing or non-numeric wrong-value line fails; a missing file fails} -body {
    list [wrong_edited {^hold} {held}] [wrong_edited {\S+$} {nan}] [wrong_edited {$} { 1}] \
         [wrong_edited {} drop] [wrong_edited {} repeat] [catch {run::read_wrong_value /nonexistent/wrong_value.txt} m] $m
} -match glob -result {{run: FILE:31: 'held fall * is not a kind, an edge, two slews and a time} {run: FILE:31: 'hold fall * nan' is not a kind, an edge, two slews and a time} {run: FILE:31: 'hold fall * 1' is not a kind, an edge, two slews and a time} {run: FILE holds 35 points, not 36 on 3 slews} {run: FILE:32: hold fall * a second time} 1 {run: no wrong-value file /nonexistent/wrong_value.txt}}

# --- the Liberty ------------------------------------------------------------------

# ag_inv_1's case data moved onto the flop's grid, for a library of both
proc inverter_data {folder} {
    set flop [case_data]
    set inv [read_text [agtest::path tests cases char ag_inv_1.data]]
    foreach key {slews loads waveform fo4_ns} { dict set inv $key [dict get $flop $key] }
    set f [open [file join $folder ag_inv_1.data] w]
    dict for {k v} $inv { puts $f [list $k $v] }
    close $f
    return [file join $folder ag_inv_1.data]
}

# A test Liberty of the flop and the inverter; the flop's LEF is a case
proc test_library {} {
    set dir [agtest::tmpdir lib]
    file copy [agtest::path lef ag_inv_1.lef] [file join $dir ag_inv_1.lef]
    file copy [case ag_dfxtp_1.lef] [file join $dir ag_dfxtp_1.lef]
    set out [file join $dir ag_tt_025C_0v50.lib]
    liberty::main -lef $dir $out [inverter_data $dir] [case ag_dfxtp_1_tt.data]
    return $out
}

test char_flop-6.1 {the flop's Liberty reads back: an ff group, a rising_edge arc, setup and hold tables of 3 x 3, eight leakage states, a clock pin} -body {
    set lib [libread::read [test_library]]
    set cell [libread::cell $lib ag_dfxtp_1]
    set types [lsort [lmap t [libread::timings $lib ag_dfxtp_1] { dict get $t timing_type }]]
    set setup [lindex [lmap t [libread::timings $lib ag_dfxtp_1] { if {[dict get $t timing_type] eq "setup_rising"} { set t } else continue }] 0]
    list [llength [libread::groups $cell ff]] $types [llength [libread::groups $cell leakage_power]] \
        [libread::attr [lindex [libread::groups $cell pin CLK] 0] clock] \
        [llength [libread::rows $lib [dict get $setup tables rise_constraint]]]
} -result {1 {hold_rising rising_edge setup_rising} 8 true 3}

test char_flop-6.2 {a flop's data without its constraints fails, naming the key} -body {
    set dir [agtest::tmpdir lib]
    set d [case_data]
    set f [open [file join $dir broken.data] w]
    dict for {k v} [dict remove $d constraints] { puts $f [list $k $v] }
    close $f
    list [catch {liberty::read_data [file join $dir broken.data]} m] $m
} -result {1 {liberty: ag_dfxtp_1: missing key 'constraints' in */broken.data}} -match glob

test char_flop-6.3 {OpenSTA reads the Liberty with no warning and times a flop-to-flop path through ag_inv_1} -body {
    set sta [agtest::need_tool sta]
    set dir [agtest::tmpdir sta]
    write_text [file join $dir top.v] {module top (clk, in, out);
  input clk, in;
  output out;
  wire q1, n1;
  ag_dfxtp_1 launch (.CLK(clk), .D(in), .Q(q1));
  ag_inv_1 u1 (.A(q1), .Y(n1));
  ag_dfxtp_1 capture (.CLK(clk), .D(n1), .Q(out));
endmodule
}
    write_text [file join $dir run.tcl] "read_liberty [test_library]
read_verilog [file join $dir top.v]
link_design top
create_clock -name clk -period 2000 \[get_ports clk\]
set_input_transition 38.83 \[all_inputs\]
report_checks -from launch/CLK -to capture/D -format full -digits 2
"
    lassign [agtest::run $sta -no_init -no_splash -exit [file join $dir run.tcl] < /dev/null] code log
    puts $log
    list $code [regexp -line {^.*(Error|Warning).*$} $log] [regexp {library setup time} $log] [regexp {slack \(MET\)} $log]
} -result {0 0 1 1}

# --- the Verilog model -------------------------------------------------------------

# Compile the model with a bench that clocks at 1000 ns with D changing AT
# ns from 0 to 1, and print what the model says and Q at 5000 ns
proc verilog_run {at} {
    set iverilog [agtest::need_tool iverilog]
    set vvp [agtest::need_tool vvp]
    set dir [agtest::tmpdir verilog]
    set lib [test_library]
    lassign [agtest::run tclsh [agtest::path char verilog.tcl] -lib $lib $dir ag_dfxtp_1] code log
    if {$code != 0} { error "char/verilog.tcl exited $code: $log" }
    write_text [file join $dir bench.v] "`timescale 1ns / 1ps
module bench;
    reg clk = 0, d = 0;
    wire q;
    ag_dfxtp_1 dut (.CLK(clk), .D(d), .Q(q));
    initial begin
        #100 clk = 1; #400 clk = 0;
        #500 clk = 1;
        #4000 \$display(\"Q %b\", q);
        \$finish;
    end
    initial #($at) d = 1;
endmodule
"
    lassign [agtest::run $iverilog -gspecify -o [file join $dir sim] [file join $dir ag_dfxtp_1.v] [file join $dir bench.v]] code log
    if {$code != 0} { error "iverilog exited $code: $log" }
    lassign [agtest::run $vvp -n [file join $dir sim]] code log
    return [list [file join $dir ag_dfxtp_1.v] $log]
}

# The model's setup and hold of D rising
proc model_window {path} {
    regexp {setup_rise = (\S+), setup_fall = \S+, hold_rise = (\S+),} [read_text $path] -> setup hold
    return [list $setup $hold]
}

test char_flop-7.1 {the model captures a D well before the setup, and shows a setup violation and an unknown Q for a D inside the setup window} -body {
    lassign [verilog_run 500] path early
    lassign [model_window $path] setup hold
    # Put D a quarter of the window after its start
    set inside [expr {1000 - $setup + 0.25 * ($setup + $hold)}]
    lassign [verilog_run $inside] - late
    puts "char_flop: setup $setup ns, hold $hold ns; D at [format %.3f $inside] ns: [string trim $late]"
    list [regexp {Q 1} $early] [regexp {violation} $early] [regexp {setup violation} $late] [regexp {Q x} $late]
} -result {1 0 1 1}

# --- a second simulation ---------------------------------------------------------

# Write the schematic's CDL as DIR/ag_dfxtp_1.spice, the subckt the
# extracted netlist will replace
set netlist ""
proc netlist {} {
    global netlist
    if {$netlist ne ""} { return $netlist }
    set dir [agtest::tmpdir cdl]
    lassign [agtest::run bash [agtest::path scripts xschem_cdl.sh] ag_dfxtp_1 $dir] code log
    if {$code != 0 || ![file isfile [file join $dir ag_dfxtp_1.cdl]]} { error "scripts/xschem_cdl.sh exited $code:\n$log" }
    file rename [file join $dir ag_dfxtp_1.cdl] [file join $dir ag_dfxtp_1.spice]
    set netlist $dir
    return $dir
}

test char_flop-8.1 {the FO4 point run again on a fresh CDL gives the case's CLK-to-Q within 0.5%} -body {
    agtest::need_tool ngspice
    set o [deck::options [list -extracted [netlist] -scale [case scale_tt.txt] -only 1,3,3]]
    set deck [file join [agtest::tmpdir point] ag_dfxtp_1.sp]
    deck::write $deck [deck::cell_deck ag_dfxtp_1 $corner $o]
    puts "char_flop: running the FO4 point"
    set r [run::ngspice $deck "char_flop: FO4 point"]
    puts "char_flop: [dict get $r points] time points, [dict get $r cpu] s CPU"
    set point ""
    foreach item [measure::lines [dict get $r log] "FO4 point"] {
        if {[lindex $item 0] eq "FLOP"} { set point [lindex $item 1] }
    }
    set out {}
    foreach name {delay_rise delay_fall} {
        set p [expr {100.0 * ([dict get $point $name] - [field 3 3 $name]) / [field 3 3 $name]}]
        puts "char_flop: $name [dict get $point $name] s, case [field 3 3 $name] s, [format %+.3f $p]%"
        lappend out [expr {abs($p) < 0.5}]
    }
    set out
} -result {1 1}

test char_flop-8.2 {at the middle grid point the flop holds the criterion at its setup and hold, is disturbed 30% short of each, and captures at the wrong-value points} -body {
    agtest::need_tool ngspice
    set d [case_data]
    set c [dict get $d constraints]
    set slew [lindex [dict get $c slews] 1]
    set o [deck::options [list -extracted [netlist] -scale [case scale_tt.txt]]]
    set trials [list [dict create key reference kind reference edge rise d_slew $slew clk_slew $slew offset 0]]
    set expect {}
    foreach kind {setup hold} {
        set at [lindex [dict get $c growth $kind rise] 1 1]
        set wrong [lindex [dict get $c wrong $kind rise] 1 1]
        # 30% short of a setup or hold: a third less time for D
        set short [expr {$at - 0.3 * abs($at)}]
        foreach {name offset} [list at $at short $short wrong $wrong] {
            lappend trials [dict create key ${kind}_$name kind $kind edge rise d_slew $slew clk_slew $slew offset $offset]
        }
    }
    set bracket [expr {1.01 * max(1, [tcl::mathfunc::max {*}[lmap t $trials { expr {abs([dict get $t offset])} }]])}]
    set deck [file join [agtest::tmpdir trials] trials.sp]
    deck::write $deck [deck::trial_deck ag_dfxtp_1 $corner $o $trials $bracket]
    puts "char_flop: running the setup and hold trials"
    set r [run::ngspice $deck "char_flop: trials"]
    puts "char_flop: [dict get $r points] time points, [dict get $r cpu] s CPU"
    set read [measure::trials [dict get $r log] trials]
    set reference [dict get [lindex [measure::judge [dict get $read reference] $vdd wrong 0 reference] 1] tcq]
    set ref_fall [lindex [dict get $d clock_to_q cell_fall] 2 2]
    set out {}
    foreach kind {setup hold} {
        # Setup captures 1 (Q rises); hold captures 0, whose reference is Q's fall
        set ref [expr {$kind eq "setup" ? $reference : [dict get $c reference 0 3]}]
        foreach name {at short wrong} {
            set t [dict get $read ${kind}_$name]
            lassign [measure::judge $t $vdd [expr {$name eq "wrong" ? "wrong" : "growth"}] $ref "${kind}_$name"] holds record
            puts "char_flop: $kind $name, offset [dict get [lindex [lmap x $trials { if {[dict get $x key] eq "${kind}_$name"} { set x } else continue }] 0] offset] ns: holds $holds $record"
            lappend out $holds
        }
    }
    set out
} -result {1 0 1 1 0 1}

agtest::finish
