# Runner sample

# One test that passes and one that is skipped, for tests/runner.test
source [file join [file dirname [file normalize [info script]]] lib harness.tcl]

test sample-1 {passes} -body { expr {1 + 1} } -result 2
test sample-2 {is skipped} -constraints notOnThisMachine -body { expr {1} } -result 1

agtest::finish
