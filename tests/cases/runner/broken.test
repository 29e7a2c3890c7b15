# Runner sample that cannot load

# A file that stops on an error before its end, for tests/runner.test
source [file join [file dirname [file normalize [info script]]] lib harness.tcl]

test broken-1 {passes} -body { expr {1} } -result 1
error "this file stops here"
agtest::finish
