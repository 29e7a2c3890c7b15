# Runner sample with a figure that is not a number

# One skipped test that reports the figure nan, for tests/runner.test
source [file join [file dirname [file normalize [info script]]] lib harness.tcl]

agtest::figure nan-1 nan
test nan-1 {is skipped} -constraints notOnThisMachine -body { expr {1} } -result 1

agtest::finish
