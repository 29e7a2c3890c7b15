# Liberty reader tests

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]
source [agtest::path char libread.tcl]

# Read the intact case and the kit's ss Liberty cleanly; then the cases of
# tests/cases/libread, each of which breaks one thing the reader must
# refuse with its file and line; then char/verilog.tcl on them, which must
# exit non-zero and leave no model

proc case {name} { agtest::path tests cases libread $name }

# Read a case: {1 MESSAGE} when the reader refuses it, {0 LIB} when not
proc attempt {path} {
    puts "libread: reading [file tail $path]"
    list [catch {libread::read $path} result] $result
}

# Whether the reader refuses PATH at LINE with a message ending in PATTERN
proc refused {path line pattern} {
    lassign [attempt $path] code message
    list $code [expr {[string first "$path:$line: " $message] == 0}] [regexp "$pattern\$" $message]
}

# Run char/verilog.tcl on a case into a new folder: {exitcode output
# models folder}
proc write_models {lib args} {
    set out [agtest::tmpdir models]
    puts "libread: char/verilog.tcl on [file tail $lib] into $out"
    lassign [agtest::run [info nameofexecutable] [agtest::path char verilog.tcl] -lib $lib $out {*}$args] code log
    set models [lsort [lmap p [glob -nocomplain -directory $out *.v] { file tail $p }]]
    return [list $code $log $models $out]
}

# The one group of TYPE under GROUP
proc only {group type {name ""}} {
    set g [libread::groups $group $type $name]
    if {[llength $g] != 1} { error "[llength $g] groups $type $name, not one" }
    return [lindex $g 0]
}

# Complex attributes of one name in a group
proc named {group name} {
    lmap c [dict get $group complex] { if {[lindex $c 0] ne $name} continue; lindex $c 1 }
}

test libread-0.1 {char/libread.tcl, char/verilog.tcl and the intact case exist} -body {
    lmap p [list [agtest::path char libread.tcl] [agtest::path char verilog.tcl] [case intact.lib]] { file isfile $p }
} -result {1 1 1}

# --- what must read ----------------------------------------------------------

test libread-1.1 {the intact case reads, with its keyed repeats kept in order} -body {
    lassign [attempt [case intact.lib]] code lib
    list $code [named $lib voltage_map] [named $lib define] \
        [named [only $lib wire_load] fanout_length]
} -result {0 {{VPWR 0.5} {VPB 0.5} {VGND 0} {VNB 0}} {{driver_model library string} {sim_opt library string} {sim_opt timing string}} {{1 10.5} {2 21.5} {3 30.5}}}

test libread-1.2 {the writer's new attributes read: default_max_transition, max_transition, sdf_cond beside when} -body {
    lassign [attempt [case intact.lib]] code lib
    set xor [libread::cell $lib ag_xor2_1]
    set timing [lindex [libread::groups [only $xor pin X] timing] 1]
    list [libread::attr_number $lib $lib default_max_transition] \
        [libread::attr_number $lib [only [libread::cell $lib ag_inv_1] pin A] max_transition] \
        [libread::attr $timing when] [libread::attr $timing sdf_cond]
} -result {1199.0 1199.0 B B}

# The template gives 2 by 2; the table's own indexes give 2 by 3
test libread-1.3 {the driver waveform, variable_2 normalized_voltage, is 2 transitions by 3 voltages} -body {
    lassign [attempt [case intact.lib]] code lib
    set wave [only $lib normalized_driver_waveform]
    list [libread::index $lib $wave 1] [libread::index $lib $wave 2] [libread::rows $lib $wave]
} -result {{0.05 0.1} {0.0 0.5 1.0} {{0.0 0.1 0.3} {0.0 0.05 0.15}}}

test libread-1.4 {an input pin's energy table on an input_transition_time template is one row of 3} -body {
    lassign [attempt [case intact.lib]] code lib
    set power [only [only [libread::cell $lib ag_inv_1] pin A] internal_power]
    set rise [only $power rise_power]
    list [dict get $lib templates input_energy_template type] [libread::index $lib $rise 1] \
        [libread::index $lib $rise 2] [libread::rows $lib $rise]
} -result {power_lut_template {20.0 50.0 100.0} {} {{0.0011 0.0012 0.0015}}}

test libread-1.5 {the kit's sky130_fd_sc_hd ss_100C_1v60 Liberty reads, all 428 cells} -body {
    set path [agtest::need_file [file join [agtest::pdk_root] sky130A libs.ref sky130_fd_sc_hd lib \
        sky130_fd_sc_hd__ss_100C_1v60.lib] "the kit's ss Liberty"]
    set start [clock milliseconds]
    lassign [attempt $path] code lib
    puts "libread: read in [expr {([clock milliseconds] - $start) / 1000.0}] s"
    if {$code} { error $lib }
    set wave [only $lib normalized_driver_waveform]
    list [llength [libread::groups $lib cell]] [llength [named $lib voltage_map]] \
        [llength [named $lib define]] [llength [named [only $lib wire_load Small] fanout_length]] \
        [llength [libread::rows $lib $wave]] [llength [lindex [libread::rows $lib $wave] 0]]
} -result {428 8 11 6 8 3}

# --- numbers -------------------------------------------------------------------

# The greatest double is 1.7976931348623157e308; 1.8e308 is past it
test libread-2.1 {a number up to the greatest double reads, either sign} -body {
    lmap x {1.7976931348623157e308 -1.7976931348623157e308 .5 +7. 2E-3} { libread::number f.lib 9 x $x }
} -result {1.7976931348623157e+308 -1.7976931348623157e+308 0.5 7.0 0.002}

test libread-2.2 {a number just past the greatest double is refused, either sign} -body {
    lmap x {1.8e308 -1.8e308} { list [catch {libread::number f.lib 9 x $x} m] $m }
} -result {{1 {f.lib:9: x has '1.8e308', which is not a finite decimal number}} {1 {f.lib:9: x has '-1.8e308', which is not a finite decimal number}}}

test libread-2.3 {010 reads as ten, not as Tcl's octal eight} -body {
    expr {[libread::number f.lib 9 x 010] + 0}
} -result 10.0

foreach {n name line pattern} {
    4  nan.lib       35 {cell_rise values has 'nan', which is not a finite decimal number}
    5  inf.lib       35 {cell_rise values has 'inf', which is not a finite decimal number}
    6  minus_inf.lib 40 {cell_fall values has '-inf', which is not a finite decimal number}
    7  huge.lib      35 {cell_rise values has '1e999', which is not a finite decimal number}
    8  hex.lib       34 {cell_rise values has '0x1F', which is not a finite decimal number}
    9  empty.lib     34 {cell_rise values has '', which is not a finite decimal number}
    10 bare_nan.lib  24 {capacitance has 'nan', which is not a finite decimal number}
} {
    test libread-2.$n "the reader refuses $name at line $line" -body {
        refused [case $name] $line $pattern
    } -result {1 1 1}
}

# --- repeats -------------------------------------------------------------------

foreach {n name line pattern} {
    1 twice_attr.lib        25 {attribute capacitance given twice in pin \(A\), on lines 24 and 25}
    2 twice_values.lib      36 {values\(...\) given twice in cell_rise \(delay_template\), on lines 33 and 36}
    3 twice_index.lib       39 {index_1\(...\) given twice in cell_fall \(delay_template\), on lines 38 and 39}
    4 twice_voltage_map.lib 7  {voltage_map\(...\) with \(VPWR\) given twice in library \(case_ss_025C_0v50\), on lines 6 and 7}
    5 twice_template.lib    20 {template delay_template defined twice, on lines 14 and 20}
} {
    test libread-3.$n "the reader refuses $name at line $line" -body {
        refused [case $name] $line $pattern
    } -result {1 1 1}
}

# --- char/verilog.tcl ------------------------------------------------------------

test libread-4.1 {char/verilog.tcl writes both models of the intact case, at (3, 3)} -body {
    lassign [write_models [case intact.lib] ag_inv_1 ag_xor2_1] code log models out
    set text ""
    foreach m $models {
        set f [open [file join $out $m] r]
        append text [read $f]
        close $f
    }
    list $code $models [regexp {\(A -=> Y\) = \(150.500, 180.500\);} $text] \
        [regexp {if \(A\) \(B -=> X\) = \(180.500, 174.500\);} $text] [regexp -nocase {\m(inf|nan)\M} $text]
} -result {0 {ag_inv_1.v ag_xor2_1.v} 1 1 0}

test libread-4.2 {char/verilog.tcl on the 1e999 case exits non-zero, names the line and writes no model} -body {
    lassign [write_models [case huge.lib] ag_inv_1] code log models
    list [expr {$code != 0}] $models [regexp {huge.lib:35: cell_rise values has '1e999'} $log]
} -result {1 {} 1}

foreach name {nan.lib inf.lib minus_inf.lib hex.lib empty.lib bare_nan.lib twice_attr.lib twice_values.lib twice_index.lib} {
    test libread-4.3.[file rootname $name] "char/verilog.tcl on $name exits non-zero and writes no model" -body {
        lassign [write_models [case $name] ag_inv_1] code log models
        list [expr {$code != 0}] $models [regexp "[file tail [case $name]]:\\d+: " $log]
    } -result {1 {} 1}
}

# These two hold quoted strings, which the reader keeps as text
test libread-4.4 {char/verilog.tcl refuses a capacitance of "nan" at its line and writes no model} -body {
    set read [lindex [attempt [case nan_capacitance.lib]] 0]
    lassign [write_models [case nan_capacitance.lib] ag_inv_1] code log models
    list $read [expr {$code != 0}] $models \
        [regexp {nan_capacitance.lib:24: capacitance has 'nan', which is not a finite decimal number} $log]
} -result {0 1 {} 1}

test libread-4.5 {char/verilog.tcl refuses a capacitive_load_unit of "1e999" at its line and writes no model} -body {
    set read [lindex [attempt [case huge_load_unit.lib]] 0]
    lassign [write_models [case huge_load_unit.lib] ag_inv_1] code log models
    list $read [expr {$code != 0}] $models \
        [regexp {huge_load_unit.lib:5: capacitive_load_unit has '1e999', which is not a finite decimal number} $log]
} -result {0 1 {} 1}

# The inverter comes out first, then the nand2 is missing from the case
test libread-4.6 {a run that fails at its second cell leaves no model of its first} -body {
    lassign [write_models [case intact.lib] ag_inv_1 ag_nand2_1] code log models
    list [expr {$code != 0}] $models [regexp {verilog: ag_inv_1\n} $log] [regexp {no cell ag_nand2_1} $log]
} -result {1 {} 1 1}

agtest::finish
