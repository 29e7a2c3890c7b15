# Runner sample with a figure

# One skipped test that reports the figure 14.3, for the bands of
# tests/runner.test
source [file join [file dirname [file normalize [info script]]] lib harness.tcl]

agtest::figure band-1 14.3
test band-1 {is skipped} -constraints notOnThisMachine -body { expr {1} } -result 1

agtest::finish
