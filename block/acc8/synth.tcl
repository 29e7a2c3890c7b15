# Synthesis of the adder

# Yosys Tcl script: yosys -c block/acc8/synth.tcl, with
#   ACC8_LIBERTY  the ss Liberty (lib/ag_ss_025C_0v50.lib)
#   ACC8_RTL      block/acc8/acc8.v
#   ACC8_NETLIST  the mapped netlist to write
# block/acc8/run.tcl sets them; `make block` runs it.

# Read the settings; stop on any that is missing
foreach name {ACC8_LIBERTY ACC8_RTL ACC8_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "synth.tcl: $name is not set"
    }
}
set liberty $::env(ACC8_LIBERTY)
set rtl $::env(ACC8_RTL)
set netlist $::env(ACC8_NETLIST)
foreach path [list $liberty $rtl] {
    if {![file isfile $path]} { error "synth.tcl: no file $path" }
}

# Allow the three cells alone
set allowed {ag_inv_1 ag_nand2_1 ag_xor2_1}

# Keep ABC off every other cell the Liberty holds
set f [open $liberty r]
set text [read $f]
close $f
set dont_use {}
foreach {- name} [regexp -all -inline {\mcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $text] {
    if {$name ni $allowed} { lappend dont_use -dont_use $name }
}
foreach name $allowed {
    if {![regexp "\\mcell\\s*\\(\\s*\"?$name\"?\\s*\\)" $text]} {
        error "synth.tcl: $liberty has no cell $name"
    }
}

# Read the cells as black boxes, then the RTL
yosys read_liberty -lib $liberty
yosys read_verilog $rtl
yosys hierarchy -check -top acc8_adder

# Map to generic gates, flat, with a Kogge-Stone carry in place of
# Yosys's ripple
yosys synth -top acc8_adder -flatten -run begin:fine
yosys techmap -map +/techmap.v -map +/choices/kogge-stone.v
yosys synth -top acc8_adder -flatten -run fine:

# Map to the three cells with a delay target of 981.2 ns (-D is in ps):
# the ledger's 1800 ns at ss less structure (b)'s clock edge, CLK-to-Q,
# setup and skew (the sizing study's timing ledger).  Give ABC a script of
# its own until ag_buf_2 exists: its default Liberty script (&nf) and its
# buffer and sizing steps abort on a library with no buffer cell.  The
# script balances the logic for depth (&sopb), adds structural choices
# (dch) and maps against the target (map -D); by ABC's own gate delays,
# one figure a gate, the target cannot be met, so it maps for least delay.
yosys abc -D 981200 -liberty $liberty {*}$dont_use \
    -script "+strash;&get,-n;&sopb;&put;dch,-f;map,{D};topo"
yosys opt_clean

# Stop unless every cell left is one of the three
yosys select -assert-min 1 t:*
yosys select -assert-none t:* t:[lindex $allowed 0] t:[lindex $allowed 1] t:[lindex $allowed 2] %u %u %d
yosys check -assert

# Print the cell count and area, then write the netlist
yosys tee -o [file rootname $netlist].stat stat -liberty $liberty
file mkdir [file dirname $netlist]
yosys write_verilog -noattr -noexpr $netlist
puts "synth.tcl: wrote $netlist"
