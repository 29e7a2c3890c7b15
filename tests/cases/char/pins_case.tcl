# Pin-load case logs

# Write a cell's pin-load bench from a case log of its cell deck, as
# char/run.tcl does after a session, run it in FOLDER and write its PINS and
# PINLOAD lines below a header line to OUT.  Run from the repository root:
#   tclsh tests/cases/char/pins_case.tcl CELL CORNER LOG SCALE FOLDER OUT ?options?
# (options as char/deck.tcl's, e.g. -extracted DIR)

source [file join [file dirname [file normalize [info script]]] .. .. .. char run.tcl]

if {[llength $argv] < 6} {
    puts stderr "usage: tclsh tests/cases/char/pins_case.tcl CELL CORNER LOG SCALE FOLDER OUT ?options?"
    exit 1
}
lassign $argv cell corner log scale folder out
set options [deck::options [concat [lrange $argv 6 end] [list -scale $scale]]]

# Read the cell deck's case log for its charge over swing
puts "pins_case: reading $log"
set data [measure::cell $cell $corner $log $scale $options]

# Run the bench on it
set deck [file join [file normalize $folder] [deck::pins_name $cell]]
deck::write $deck [deck::pins_deck $cell $corner $options [dict get $data capacitance]]
puts "pins_case: running $deck"
set r [run::ngspice $deck "pins_case: $cell at $corner"]

# Keep the lines the reader reads
set f [open [dict get $r log] r]
set kept [lsearch -all -inline -regexp [split [read $f] \n] {^(PINS|PINLOAD) }]
close $f
set commit [string trim [exec git -C [file dirname [info script]] rev-parse --short HEAD]]
set f [open $out w]
puts $f "# $cell at $corner: the PINS and PINLOAD lines of the pin-load bench on the charges of\
[file tail $log], written by tests/cases/char/pins_case.tcl at commit $commit (uncommitted sources)"
foreach line $kept { puts $f $line }
close $f
puts "pins_case: wrote $out, [llength $kept] lines, [dict get $r points] time points, [dict get $r cpu] s CPU"
