# Timing of the adder

# OpenSTA script: sta -no_init -no_splash -threads 1 -exit block/acc8/sta.tcl, with
#   ACC8_LIBERTY     the corner's Liberty
#   ACC8_NETLIST     the mapped netlist (synth.tcl)
#   ACC8_PERIOD      the spec period, ns
#   ACC8_LAUNCH      clock edge and CLK-to-Q of the launching flop, ns
#   ACC8_CAPTURE     setup and skew of the capturing flop, ns
#   ACC8_INPUT_RISE  rising and falling edge at every input, ns (20-80 %)
#   ACC8_INPUT_FALL
#   ACC8_LOAD        load on every output, fF
# block/acc8/run.tcl sets them; `make block` runs it.  There are no wires
# yet: no parasitics are read, so every net is its pins' capacitance.

# Read the settings; stop on any that is missing or not a number
foreach name {ACC8_LIBERTY ACC8_NETLIST} {
    if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
        error "sta.tcl: $name names no file"
    }
}
foreach name {ACC8_PERIOD ACC8_LAUNCH ACC8_CAPTURE ACC8_INPUT_RISE ACC8_INPUT_FALL ACC8_LOAD} {
    if {![info exists ::env($name)] || ![string is double -strict $::env($name)]} {
        error "sta.tcl: $name is not a number"
    }
}

# Read the cells and the netlist
read_liberty $::env(ACC8_LIBERTY)
read_verilog $::env(ACC8_NETLIST)
link_design acc8_adder

# Give times in ns and loads in fF
set_cmd_units -time ns -capacitance fF

# Clock the ports as the flops will: a virtual clock at the spec period,
# inputs launched by a flop's clock edge and CLK-to-Q, outputs captured
# setup and skew before the next edge
create_clock -name clk -period $::env(ACC8_PERIOD)
set_input_delay $::env(ACC8_LAUNCH) -clock clk [all_inputs]
set_output_delay $::env(ACC8_CAPTURE) -clock clk [all_outputs]

# Give each input a flop's Q edge and each output a flop's D load
set_input_transition -rise $::env(ACC8_INPUT_RISE) [all_inputs]
set_input_transition -fall $::env(ACC8_INPUT_FALL) [all_inputs]
set_load $::env(ACC8_LOAD) [all_outputs]

# Print the worst path
report_checks -path_delay max -fields {slew cap input_pins} -digits 1

# Print the worst arrival at each output, with its start
puts "worst arrival per output"
foreach port [all_outputs] {
    set path [find_timing_paths -to $port -path_delay max]
    set end [lindex [get_property $path points] end]
    puts [format "arrival %s %.1f from %s" [get_full_name $port] \
        [get_property $end arrival] [get_full_name [get_property $path startpoint]]]
}
puts "end of worst arrivals"
