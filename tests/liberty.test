# Liberty writer tests

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]
source [agtest::path char liberty.tcl]

# Write libraries with char/liberty.tcl from the inverter's case data file
# and from nand2 and xor2 data built here out of its tables; read the whole
# library with OpenSTA and Yosys; then feed the writer broken data, each
# case of which must stop it with the cell, table and value named and
# leave no file

set writer [agtest::path char liberty.tcl]
set lefdir [agtest::path lef]

proc case {name} { agtest::path tests cases char $name }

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

# The inverter's case data as a dict
proc inverter {} { read_text [case ag_inv_1.data] }

# Data for CELL at the inverter's corner and grid: every arc's side state
# gets the inverter's tables, every pin and side state its capacitance
proc derived {cell} {
    set inv [inverter]
    set point [lindex [dict get [lindex [dict get $inv arcs] 0] points] 0]
    set cap [lindex [dict get $inv capacitance] 0]
    set d [dict replace $inv cell $cell]
    set arcs {}
    foreach arc [cells::arcs $cell] {
        set points {}
        foreach side [dict get $arc sides] { lappend points [dict replace $point side $side] }
        lappend arcs [dict create pin [dict get $arc pin] out [dict get $arc out] \
            sense [dict get $arc sense] when [dict get $arc when] points $points]
    }
    dict set d arcs $arcs
    set caps {}
    set leak {}
    set n 0
    foreach state [cells::states $cell] {
        lappend leak [dict create state $state power [expr {0.01 + 0.001 * [incr n]}]]
        foreach pin [cells::get $cell inputs] {
            if {[dict get $state $pin]} { continue }
            lappend caps [dict replace $cap pin $pin side [dict remove $state $pin]]
        }
    }
    dict set d capacitance $caps
    dict set d leakage $leak
    return $d
}

# Write data dicts to files; return their paths
proc data_files {args} {
    set dir [agtest::tmpdir data]
    set paths {}
    foreach d $args {
        lappend paths [write_text [file join $dir [dict get $d cell].data] $d]
    }
    return $paths
}

# Run the writer: {exitcode output library-path}
proc run_writer {paths {lef ""}} {
    global writer lefdir
    if {$lef eq ""} { set lef $lefdir }
    set out [file join [agtest::tmpdir out] ag.lib]
    lassign [agtest::run [info nameofexecutable] $writer -lef $lef $out {*}$paths] code log
    # Drop the line exec adds on a non-zero exit
    regsub {\nchild process exited abnormally$} $log {} log
    return [list $code $log $out]
}

# Run the writer on data it must refuse: its exit code, whether it left a
# library, and its message
proc refused {args} {
    lassign [run_writer [data_files {*}$args]] code log out
    return [list $code [file exists $out] $log]
}

# A table with one value replaced
proc replaced {table args} {
    lset table {*}$args
    return $table
}

# Set one table value of the inverter's only point
proc with_value {table row column value} {
    set d [inverter]
    set arc [lindex [dict get $d arcs] 0]
    set point [lindex [dict get $arc points] 0]
    dict set point $table [replaced [dict get $point $table] $row $column $value]
    dict set arc points [list $point]
    dict set d arcs [list $arc]
    return $d
}

# The lines of one group of the library from its opening line to its close
proc block {text opening} {
    set lines [split $text \n]
    set i [lsearch -exact $lines $opening]
    if {$i < 0} { error "no line '$opening'" }
    set depth 0
    set out {}
    foreach line [lrange $lines $i end] {
        lappend out $line
        incr depth [expr {[regexp -all \{ $line] - [regexp -all \} $line]}]
        if {$depth == 0} { break }
    }
    return $out
}

# The whole case library: ag_inv_1 from its case file, nand2 and xor2 built
set whole ""
proc whole_library {} {
    global whole
    if {$whole ne ""} { return $whole }
    puts "liberty: writing the case library of three cells"
    lassign [run_writer [data_files [inverter] [derived ag_nand2_1] [derived ag_xor2_1]]] code log out
    if {$code != 0} { error "the writer exited $code:\n$log" }
    set whole [list $out $log [read_text $out]]
    return $whole
}

# --- a whole library --------------------------------------------------------

test liberty-1.1 {the case library is written, each cell read and the file named} -body {
    lassign [whole_library] out log
    split $log \n
} -match glob -result {{liberty: read ag_inv_1 at tt_025C_0v50 from *ag_inv_1.data} {liberty: read ag_nand2_1 at tt_025C_0v50 from *} {liberty: read ag_xor2_1 at tt_025C_0v50 from *} {liberty: wrote *ag.lib: 3 cells at tt_025C_0v50}}

test liberty-1.2 {the header, line by line up to the first cell} -body {
    set lines [split [lindex [whole_library] 2] \n]
    set head [lrange $lines 0 [expr {[lsearch -glob $lines {  cell (*}] - 1}]]
    # Close the library's brace, so the expected text below balances; a
    # backslash and newline in braces reads as one space, so join them
    regsub -all {\\\n\s*} [join [concat $head [list "\}"]] \n] { }
} -result {/* Generated by char/liberty.tcl from ngspice runs of the extracted netlists
   by char/deck.tcl; do not edit. */
library ("ag_tt_025C_0v50") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  /* Leakage at gmin 1e-15 S.  Every input edge has the shape of an ag_inv_1
     output edge (normalized_driver_waveform below), scaled to its
     transition; the largest slew index is the slowest edge characterised.
     An input's rise_capacitance and fall_capacitance are the linear
     capacitors that give the family's inverter the 50% delay of four gates
     on the pin, rising and falling; capacitance is the greater. */
  default_max_transition : 320;
  nom_process : 1;
  nom_voltage : 0.5;
  nom_temperature : 25;
  voltage_map ("VPWR", 0.5);
  voltage_map ("VPB", 0.5);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  operating_conditions ("tt_025C_0v50") {
    process : 1;
    voltage : 0.5;
    temperature : 25;
  }
  default_operating_conditions : "tt_025C_0v50";
  lu_table_template ("delay_template") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
  }
  power_lut_template ("energy_template") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
  }
  /* Input energy: per input edge, half of the charge over swing less the
     pin's capacitance (the greater of rise and fall), times VDD^2, in pJ. */
  power_lut_template ("input_energy_template") {
    variable_1 : input_transition_time;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0, 0.1, 0.2, 0.5, 0.8, 0.9, 1");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0, 0.1, 0.2, 0.5, 0.8, 0.9, 1");
    values ("0, 1.62, 2.79, 5.265, 7.79, 8.8, 10.745", \
            "0, 3.24, 5.58, 10.53, 15.58, 17.6, 21.49", \
            "0, 6.48, 11.16, 21.06, 31.16, 35.2, 42.98", \
            "0, 12.96, 22.32, 42.12, 62.32, 70.4, 85.96", \
            "0, 25.92, 44.64, 84.24, 124.64, 140.8, 171.92", \
            "0, 51.84, 89.28, 168.48, 249.28, 281.6, 343.84", \
            "0, 103.68, 178.56, 336.96, 498.56, 563.2, 687.68");
  }
  /* Energies: internal energy per output edge in pJ, from VPWR and VPB over
     the edge, less leakage, less the load's C VDD^2 on the rising edge. */
}}

test liberty-1.3 {the inverter: area 2.76 x 2.72, mean leakage, pins with the delay-equivalent capacitance, and the case file's first rows} -body {
    set text [lindex [whole_library] 2]
    set cell [block $text "  cell (\"ag_inv_1\") \{"]
    set pick {}
    foreach line $cell {
        if {[regexp {^\s*(area|cell_leakage_power|when|value|pg_type|direction|capacitance|rise_capacitance|fall_capacitance|function|max_capacitance|related_pin|timing_sense|related_power_pin|related_ground_pin) : (.*);$} $line -> key value]} {
            lappend pick "$key $value"
        }
    }
    # Take the output's tables by their templates: the input pin has
    # rise_power and fall_power groups of its own
    set rows {}
    foreach {name template} {cell_rise delay cell_fall delay rise_transition delay fall_transition delay
                             rise_power energy fall_power energy} {
        set i [lsearch -glob $cell "*$name (\"${template}_template\")*"]
        regexp {"([^"]*)"} [lindex $cell [expr {$i + 3}]] -> first
        lappend rows $name $first
    }
    list [join $pick \n] $rows
} -result {{area 7.5072
cell_leakage_power 0.00885
when "!A"
value 0.0102
when "A"
value 0.0075
pg_type primary_power
pg_type primary_ground
pg_type nwell
pg_type pwell
direction input
capacitance 0.00205
rise_capacitance 0.00197
fall_capacitance 0.00205
related_power_pin "VPWR"
related_ground_pin "VGND"
direction output
function "!A"
related_power_pin "VPWR"
related_ground_pin "VGND"
max_capacitance 0.032
related_pin "A"
timing_sense negative_unate
related_pin "A"} {cell_rise {10.25, 13.25, 19.25, 31.25, 55.25, 103.2, 199.2} cell_fall {8.25, 10.5, 15, 24, 42, 78, 150} rise_transition {14.25, 19.75, 30.75, 52.75, 96.75, 184.8, 360.8} fall_transition {10.6, 14.6, 22.6, 38.6, 70.6, 134.6, 262.6} rise_power {0.000171, 0.000172, 0.000174, 0.000178, 0.000186, 0.000202, 0.000234} fall_power {0.0001155, 0.000116, 0.000117, 0.000119, 0.000123, 0.000131, 0.000147}}}

test liberty-1.4 {nand2 and xor2: areas 4.14 x 2.72 and 11.96 x 2.72, their functions, arcs and conditions} -body {
    set text [lindex [whole_library] 2]
    set out {}
    foreach cell {ag_nand2_1 ag_xor2_1} {
        set lines [block $text "  cell (\"$cell\") \{"]
        set pick {}
        foreach line $lines {
            if {[regexp {^\s*(area|cell_leakage_power|function|related_pin|timing_sense|when) : (.*);$} $line -> key value]} {
                lappend pick "$key $value"
            }
        }
        lappend out $cell $pick
    }
    set out
} -result {ag_nand2_1 {{area 11.2608} {cell_leakage_power 0.0125} {when "!A&!B"} {when "!A&B"} {when "A&!B"} {when "A&B"} {function "!(A&B)"} {related_pin "A"} {timing_sense negative_unate} {related_pin "A"} {related_pin "B"} {timing_sense negative_unate} {related_pin "B"}} ag_xor2_1 {{area 32.5312} {cell_leakage_power 0.0125} {when "!A&!B"} {when "!A&B"} {when "A&!B"} {when "A&B"} {function "(A^B)"} {related_pin "A"} {timing_sense positive_unate} {when "!B"} {related_pin "A"} {when "!B"} {related_pin "A"} {timing_sense negative_unate} {when "B"} {related_pin "A"} {when "B"} {related_pin "B"} {timing_sense positive_unate} {when "!A"} {related_pin "B"} {when "!A"} {related_pin "B"} {timing_sense negative_unate} {when "A"} {related_pin "B"} {when "A"}}}

test liberty-1.7 {a value 0.1% greater prints differently} -body {
    set a [inverter]
    set b [with_value cell_rise 6 6 [expr {278 * 1.001}]]
    set out {}
    foreach d [list $a $b] {
        lassign [run_writer [data_files $d]] code log lib
        set cell [block [read_text $lib] "  cell (\"ag_inv_1\") \{"]
        set i [lsearch -glob $cell "*cell_rise (*"]
        lappend out $code [string trim [lindex $cell [expr {$i + 9}]]]
    }
    set out
} -result {0 {"89, 92, 98, 110, 134, 182, 278");} 0 {"89, 92, 98, 110, 134, 182, 278.278");}}

# The case's shape reaches 20% at 0.558 and 80% at 1.558, one unit apart, so
# its rows are the shape's times times the slew (5 ns: 0.324 x 5 = 1.62 ns
# at 10%); this shape is two units wide, so its times are halved
test liberty-1.8 {the driver waveform divides the shape's times by its 20%-80% width: 5 ns gives 0, 2.5, 7.5, 10} -body {
    set lines [liberty::driver_waveform {5 10} {{0 0} {1 0.2} {3 0.8} {4 1}}]
    regsub -all {\\\n\s*} [join $lines \n] { }
} -result {  lu_table_template ("driver_waveform_template") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("5, 10");
    index_2 ("0, 0.2, 0.8, 1");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    index_1 ("5, 10");
    index_2 ("0, 0.2, 0.8, 1");
    values ("0, 2.5, 7.5, 10",  "0, 5, 15, 20");
  }}

test liberty-1.9 {a shape that never reaches 80% of the swing is refused} -body {
    list [catch {liberty::driver_waveform {5} {{0 0} {1 0.2} {3 0.7}}} message] $message
} -result {1 {liberty: the waveform never reaches 0.8 of the swing}}

test liberty-1.10 {sdf_cond in the kit's form: one pin, a negated pin, two pins; an OR is refused} -body {
    list [liberty::sdf_condition B] [liberty::sdf_condition !B] [liberty::sdf_condition A&!B] \
        [catch {liberty::sdf_condition A|B} message] $message
} -result {B==1'b1 B==1'b0 {A==1'b1 && B==1'b0} 1 {liberty: when "A|B" is not a conjunction of pins}}

test liberty-1.11 {each xor2 timing group's sdf_cond follows its when, and the other cells have none} -body {
    set out {}
    foreach cell {ag_inv_1 ag_nand2_1 ag_xor2_1} {
        set lines [block [lindex [whole_library] 2] "  cell (\"$cell\") \{"]
        set pairs {}
        foreach line $lines next [lrange $lines 1 end] {
            if {[regexp {^\s*when : "([^"]*)";$} $line -> when] && [regexp {^\s*sdf_cond : "([^"]*)";$} $next -> cond]} {
                lappend pairs $when $cond
            }
        }
        lappend out $cell [llength [lsearch -all -regexp $lines {sdf_cond}]] $pairs
    }
    set out
} -result {ag_inv_1 0 {} ag_nand2_1 0 {} ag_xor2_1 4 {!B B==1'b0 B B==1'b1 !A A==1'b0 A A==1'b1}}

test liberty-1.12 {every input pin and the library state the largest slew index as their maximum transition} -body {
    set text [lindex [whole_library] 2]
    list [regexp -all -line {^  default_max_transition : 320;$} $text] \
        [regexp -all -line {^      max_transition : 320;$} $text] [regexp -all -line {max_transition} $text]
} -result {1 5 6}

# --- picks ------------------------------------------------------------------

puts "liberty: the slowest side state and the greatest capacitance"

# Two side states of one arc: the second is slower at one point of the rise
# (there its transition and energy are marked) and faster at every point of
# the fall, though its fall transition and energy are greater
proc two_sides {} {
    set inv [inverter]
    set p [lindex [dict get [lindex [dict get $inv arcs] 0] points] 0]
    set first [dict replace $p side {B 0}]
    set second [dict replace $p side {B 1}]
    foreach {name scale} {cell_fall 0.5 fall_transition 2 fall_power 2} {
        set t {}
        foreach row [dict get $p $name] {
            set r {}
            foreach v $row { lappend r [expr {$v * $scale}] }
            lappend t $r
        }
        dict set second $name $t
    }
    foreach {name value} {cell_rise 1000 rise_transition 2000 rise_power 3000} {
        dict set second $name [replaced [dict get $p $name] 2 3 $value]
    }
    list $first $second
}

# What the pick gives at the rise's point (2, 3) and a point beside it, and
# the fall at (0, 0)
proc picked {points} {
    set t [liberty::slowest $points]
    set out {}
    foreach name {cell_rise rise_transition rise_power} {
        lappend out $name [lindex [dict get $t $name] 2 3] [lindex [dict get $t $name] 2 4]
    }
    foreach name {cell_fall fall_transition fall_power} {
        lappend out $name [lindex [dict get $t $name] 0 0]
    }
    return $out
}

set expected_pick {cell_rise 1000 59 rise_transition 2000 99 rise_power 3000 0.000246 cell_fall 8.25 fall_transition 10.6 fall_power 0.0001155}

test liberty-2.1 {the slower side state is taken per point and edge, the first state slower at the fall} -body {
    lassign [two_sides] first second
    picked [list $first $second]
} -result $expected_pick

test liberty-2.2 {the same with the states in the other order, the second slower at the fall} -body {
    lassign [two_sides] first second
    picked [list $second $first]
} -result $expected_pick

# A nand2 whose pin A has, at B 0, charge over swing rise 0.003 and fall
# 0.002 and delay-equivalent capacitance rise 0.0024 and fall 0.0017, and at
# B 1 charge 0.002 and 0.004 and delay-equivalent 0.0026 and 0.0033, in
# ORDER: the greater charge and the greater delay figure of the rise come
# from different side states.  The pin's lines and the model's charge.
proc nand2_capacitance {order} {
    set d [derived ag_nand2_1]
    set entries [list {pin A side {B 0} rise 0.003 fall 0.002 delay_rise 0.0024 delay_fall 0.0017} \
                      {pin A side {B 1} rise 0.002 fall 0.004 delay_rise 0.0026 delay_fall 0.0033}]
    if {$order eq "reversed"} { set entries [lreverse $entries] }
    dict set d capacitance [concat $entries {{pin B side {A 0} rise 0.00231 fall 0.00226 delay_rise 0.00197 delay_fall 0.00205}}]
    lassign [run_writer [data_files $d]] code log lib
    if {$code != 0} { error "the writer exited $code:\n$log" }
    set out {}
    foreach line [block [read_text $lib] "    pin (\"A\") \{"] {
        if {[regexp {^\s*(\w*capacitance) : (.*);$} $line -> key value]} { lappend out $key $value }
    }
    lappend out charge [dict get [liberty::model $d] charge A]
    return $out
}

test liberty-2.3 {the greatest delay-equivalent capacitance and the greatest charge over swing, rise and fall apart, each from its own side state} -body {
    nand2_capacitance given
} -result {capacitance 0.0033 rise_capacitance 0.0026 fall_capacitance 0.0033 charge {rise 0.003 fall 0.004}}

test liberty-2.4 {the same with the side states in the other order} -body {
    nand2_capacitance reversed
} -result {capacitance 0.0033 rise_capacitance 0.0026 fall_capacitance 0.0033 charge {rise 0.003 fall 0.004}}

# rise_capacitance is read when the load's net rises: it must be the
# delay-equivalent figure of the driver's rising output, delay_rise
test liberty-2.5 {the inverter states delay_rise as rise_capacitance and delay_fall as fall_capacitance; swapped in the data, they swap} -body {
    set d [inverter]
    set swapped [dict replace $d capacitance {{pin A side {} rise 0.00231 fall 0.00226 delay_rise 0.00205 delay_fall 0.00197}}]
    set out {}
    foreach data [list $d $swapped] {
        lassign [run_writer [data_files $data]] code log lib
        if {$code != 0} { error "the writer exited $code:\n$log" }
        set pick {}
        foreach line [block [read_text $lib] "    pin (\"A\") \{"] {
            if {[regexp {^\s*(rise_capacitance|fall_capacitance) : (.*);$} $line -> key value]} { lappend pick $key $value }
        }
        lappend out $pick
    }
    set out
} -result {{rise_capacitance 0.00197 fall_capacitance 0.00205} {rise_capacitance 0.00205 fall_capacitance 0.00197}}

# --- indexes ----------------------------------------------------------------

puts "liberty: refusing indexes of another size or order"

test liberty-3.1 {an eighth slew point is refused} -body {
    refused [dict replace [inverter] slews {5 10 20 40 80 160 320 640}]
} -match glob -result {1 0 {liberty: ag_inv_1: slews has 8 points (5 10 20 40 80 160 320 640); the templates take 7}}

test liberty-3.2 {an eighth load point is refused} -body {
    refused [dict replace [inverter] loads {0.0005 0.001 0.002 0.004 0.008 0.016 0.032 0.064}]
} -match glob -result {1 0 {liberty: ag_inv_1: loads has 8 points (*); the templates take 7}}

test liberty-3.3 {a sixth slew point with no seventh is refused} -body {
    refused [dict replace [inverter] slews {5 10 20 40 80 160}]
} -match glob -result {1 0 {liberty: ag_inv_1: slews has 6 points (*); the templates take 7}}

test liberty-3.4 {a slew point equal to the one before is refused} -body {
    refused [dict replace [inverter] slews {5 10 20 20 80 160 320}]
} -result {1 0 {liberty: ag_inv_1: slews point 4 (20) does not rise above point 3 (20)}}

test liberty-3.5 {a falling load point is refused} -body {
    refused [dict replace [inverter] loads {0.0005 0.001 0.002 0.004 0.008 0.032 0.016}]
} -result {1 0 {liberty: ag_inv_1: loads point 7 (0.016) does not rise above point 6 (0.032)}}

# --- values -----------------------------------------------------------------

puts "liberty: refusing values that are not finite numbers"

test liberty-4.1 {a nan in a delay table is refused} -body {
    refused [with_value cell_rise 2 3 nan]
} -result {1 0 {liberty: ag_inv_1: arc A to Y side {} cell_rise row 3 column 4: 'nan' is not a finite number}}

test liberty-4.2 {an inf in an energy table is refused} -body {
    refused [with_value fall_power 6 0 inf]
} -result {1 0 {liberty: ag_inv_1: arc A to Y side {} fall_power row 7 column 1: 'inf' is not a finite number}}

test liberty-4.3 {a number too great for a double is refused} -body {
    refused [with_value rise_power 0 6 1e999]
} -result {1 0 {liberty: ag_inv_1: arc A to Y side {} rise_power row 1 column 7: '1e999' is not a finite number}}

test liberty-4.4 {text in a transition table is refused} -body {
    refused [with_value rise_transition 4 4 0x1F]
} -result {1 0 {liberty: ag_inv_1: arc A to Y side {} rise_transition row 5 column 5: '0x1F' is not a finite number}}

test liberty-4.5 {an empty value is refused} -body {
    refused [with_value fall_transition 0 0 {}]
} -result {1 0 {liberty: ag_inv_1: arc A to Y side {} fall_transition row 1 column 1: '' is not a finite number}}

test liberty-4.6 {a nan capacitance, leakage, slew and vdd are refused} -body {
    set d [inverter]
    list \
        [lindex [refused [dict replace $d capacitance {{pin A side {} rise nan fall 0.00226 delay_rise 0.00197 delay_fall 0.00205}}]] 2] \
        [lindex [refused [dict replace $d leakage {{state {A 0} power 0.0102} {state {A 1} power NaN}}]] 2] \
        [lindex [refused [dict replace $d slews {5 10 20 nan 80 160 320}]] 2] \
        [lindex [refused [dict replace $d vdd half]] 2]
} -result {{liberty: ag_inv_1: capacitance A side {} rise: 'nan' is not a finite number} {liberty: ag_inv_1: leakage state {A 1} power: 'NaN' is not a finite number} {liberty: ag_inv_1: slews point 4: 'nan' is not a finite number} {liberty: ag_inv_1: vdd: 'half' is not a finite number}}

test liberty-4.7 {a table of six rows is refused} -body {
    set d [inverter]
    set arc [lindex [dict get $d arcs] 0]
    set point [lindex [dict get $arc points] 0]
    dict set point cell_fall [lrange [dict get $point cell_fall] 0 5]
    refused [dict replace $d arcs [list [dict replace $arc points [list $point]]]]
} -match glob -result {1 0 {liberty: ag_inv_1: arc A to Y side {} cell_fall has 6 rows; the index has 7}}

test liberty-4.8 {a row of eight values is refused} -body {
    set d [inverter]
    set arc [lindex [dict get $d arcs] 0]
    set point [lindex [dict get $arc points] 0]
    dict set point rise_power [replaced [dict get $point rise_power] 3 [concat [lindex [dict get $point rise_power] 3] 0.0004]]
    refused [dict replace $d arcs [list [dict replace $arc points [list $point]]]]
} -match glob -result {1 0 {liberty: ag_inv_1: arc A to Y side {} rise_power row 4 has 8 values (*); the index has 7}}

# --- missing keys -----------------------------------------------------------

puts "liberty: refusing data with missing keys"

test liberty-5.1 {a data file with no leakage is refused} -body {
    lassign [refused [dict remove [inverter] leakage]] code left message
    list $code $left $message
} -match glob -result {1 0 {liberty: ag_inv_1: missing key 'leakage' in *ag_inv_1.data}}

test liberty-5.2 {a point with no fall_power is refused} -body {
    set d [inverter]
    set arc [lindex [dict get $d arcs] 0]
    set point [dict remove [lindex [dict get $arc points] 0] fall_power]
    refused [dict replace $d arcs [list [dict replace $arc points [list $point]]]]
} -result {1 0 {liberty: ag_inv_1: arc A to Y side {}: missing key 'fall_power'}}

test liberty-5.3 {a pin with no capacitance is refused} -body {
    set d [derived ag_nand2_1]
    dict set d capacitance [lsearch -all -inline -not -glob [dict get $d capacitance] {pin B *}]
    refused $d
} -result {1 0 {liberty: ag_nand2_1: capacitance has no entry for pin B}}

test liberty-5.5 {a capacitance entry with no delay_rise or no delay_fall is refused, naming the key} -body {
    set entry {pin A side {} rise 0.00231 fall 0.00226 delay_rise 0.00197 delay_fall 0.00205}
    set out {}
    foreach key {delay_rise delay_fall} {
        lappend out [refused [dict replace [inverter] capacitance [list [dict remove $entry $key]]]]
    }
    set out
} -match glob -result {{1 0 {liberty: ag_inv_1: capacitance entry '*' has no 'delay_rise'}} {1 0 {liberty: ag_inv_1: capacitance entry '*' has no 'delay_fall'}}}

test liberty-5.6 {a delay-equivalent figure that is nan, zero or negative is refused; the least positive one is taken} -body {
    set out {}
    foreach value {nan 0 -0.00197 1e-9} {
        set d [dict replace [inverter] capacitance [list [list pin A side {} rise 0.00231 fall 0.00226 delay_rise $value delay_fall 0.00205]]]
        lappend out [lrange [refused $d] 0 2]
    }
    set out
} -match glob -result {{1 0 {liberty: ag_inv_1: capacitance A side {} delay_rise: 'nan' is not a finite number}} {1 0 {liberty: ag_inv_1: capacitance A side {} delay_rise: '0' is not positive}} {1 0 {liberty: ag_inv_1: capacitance A side {} delay_rise: '-0.00197' is not positive}} {0 1 {liberty: read ag_inv_1 at tt_025C_0v50 from *}}}

test liberty-5.4 {an input state with no leakage is refused} -body {
    set d [derived ag_nand2_1]
    dict set d leakage [lrange [dict get $d leakage] 0 2]
    refused $d
} -result {1 0 {liberty: ag_nand2_1: leakage has no state {A 1 B 1}}}

# --- inputs -----------------------------------------------------------------

puts "liberty: refusing missing and garbled inputs"

test liberty-6.1 {a missing data file fails} -body {
    lassign [run_writer [list [file join [agtest::tmpdir] none.data]]] code log out
    list $code [file exists $out] $log
} -match glob -result {1 0 {liberty: *none.data: no such data file}}

test liberty-6.2 {a data file cut short, no Tcl list, fails} -body {
    set path [file join [agtest::tmpdir] ag_inv_1.data]
    set text [read_text [case ag_inv_1.data]]
    write_text $path [string range $text 0 [expr {[string length $text] / 2}]]
    lassign [run_writer [list $path]] code log out
    list $code [file exists $out] $log
} -match glob -result {1 0 {liberty: *ag_inv_1.data: not a Tcl dict (unmatched open brace in list)}}

test liberty-6.3 {a data file of an odd number of words, no dict, fails} -body {
    set path [write_text [file join [agtest::tmpdir] ag_inv_1.data] "[read_text [case ag_inv_1.data]] stray\n"]
    lassign [run_writer [list $path]] code log out
    list $code [file exists $out] $log
} -match glob -result {1 0 {liberty: *ag_inv_1.data: not a Tcl dict (25 words)}}

test liberty-6.4 {a missing LEF fails} -body {
    lassign [run_writer [data_files [inverter]] [agtest::tmpdir nolef]] code log out
    list $code [file exists $out] [lindex [split $log \n] end]
} -match glob -result {1 0 {liberty: ag_inv_1: no LEF *ag_inv_1.lef}}

test liberty-6.5 {a LEF with no SIZE line fails} -body {
    set dir [agtest::tmpdir lef]
    set text [read_text [file join $lefdir ag_inv_1.lef]]
    if {[regsub -line {^\s*SIZE .*$} $text {} text] != 1} { error "the inverter's LEF has no SIZE line" }
    write_text [file join $dir ag_inv_1.lef] $text
    lassign [run_writer [data_files [inverter]] $dir] code log out
    list $code [file exists $out] [lindex [split $log \n] end]
} -match glob -result {1 0 {liberty: ag_inv_1: *ag_inv_1.lef has no SIZE line in MACRO ag_inv_1}}

test liberty-6.6 {data files of two corners are refused} -body {
    set nand2 [dict replace [derived ag_nand2_1] corner ss_025C_0v50 process ss]
    lassign [refused [inverter] $nand2] code left message
    list $code $left [lindex [split $message \n] end]
} -result {1 0 {liberty: ag_nand2_1: corner is {ss_025C_0v50}; ag_inv_1's is {tt_025C_0v50}}}

test liberty-6.7 {data files with other slews or loads are refused} -body {
    set a [dict replace [derived ag_nand2_1] slews {5 10 20 40 80 160 330}]
    set b [dict replace [derived ag_nand2_1] loads {0.0005 0.001 0.002 0.004 0.008 0.016 0.033}]
    list [lindex [split [lindex [refused [inverter] $a] 2] \n] end] \
         [lindex [split [lindex [refused [inverter] $b] 2] \n] end]
} -result {{liberty: ag_nand2_1: slews is {5.0 10.0 20.0 40.0 80.0 160.0 330.0}; ag_inv_1's is {5.0 10.0 20.0 40.0 80.0 160.0 320.0}} {liberty: ag_nand2_1: loads is {0.0005 0.001 0.002 0.004 0.008 0.016 0.033}; ag_inv_1's is {0.0005 0.001 0.002 0.004 0.008 0.016 0.032}}}

test liberty-6.8 {an arc of another sense than char/cells.tcl's is refused} -body {
    set d [inverter]
    set arc [lindex [dict get $d arcs] 0]
    refused [dict replace $d arcs [list [dict replace $arc sense positive_unate]]]
} -result {1 0 {liberty: ag_inv_1: arc A to Y: sense is 'positive_unate'; char/cells.tcl gives 'negative_unate'}}

test liberty-6.9 {a side state char/cells.tcl does not give the arc is refused} -body {
    set d [derived ag_nand2_1]
    set arcs [dict get $d arcs]
    set arc [lindex $arcs 0]
    set point [lindex [dict get $arc points] 0]
    dict set arc points [list [dict replace $point side {B 0}]]
    refused [dict replace $d arcs [lreplace $arcs 0 0 $arc]]
} -result {1 0 {liberty: ag_nand2_1: arc A to Y: side states {B 0}; char/cells.tcl gives {B 1}}}

test liberty-6.10 {an arc fewer than char/cells.tcl gives is refused} -body {
    set d [derived ag_xor2_1]
    refused [dict replace $d arcs [lrange [dict get $d arcs] 0 2]]
} -result {1 0 {liberty: ag_xor2_1: arcs has 3 entries; char/cells.tcl gives 4}}

test liberty-6.11 {a cell that char/cells.tcl does not know is refused} -body {
    refused [dict replace [inverter] cell ag_nor9_1]
} -result {1 0 {liberty: ag_nor9_1: not a cell of char/cells.tcl}}

test liberty-6.12 {one cell in two data files is refused} -body {
    set paths [concat [data_files [inverter]] [data_files [inverter]]]
    lassign [run_writer $paths] code log out
    list $code [file exists $out] [lindex [split $log \n] end]
} -match glob -result {1 0 {liberty: ag_inv_1: comes in two data files (*ag_inv_1.data)}}

agtest::finish
