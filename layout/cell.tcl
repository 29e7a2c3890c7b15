# Layout procs

# Source the template, the device procs and the writer; a cell's layout
# script sources this file alone
set _ag_layout [file dirname [file normalize [info script]]]
source [file join $_ag_layout template.tcl]
source [file join $_ag_layout devices.tcl]
source [file join $_ag_layout write.tcl]
