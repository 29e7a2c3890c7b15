# Runner tests

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]

# Run tests/all.tcl on a copy of itself beside the sample files of
# tests/cases/runner and a known_misses.txt of the given lines; return
# {exit status, last line, whole output}
proc run_suite {misses {files sample.test} args} {
    set dir [file join [agtest::tmpdir suite] tests]
    file mkdir [file join $dir lib]
    file copy [agtest::path tests all.tcl] $dir
    file copy [agtest::path tests lib harness.tcl] [file join $dir lib]
    foreach f $files {
        file copy [agtest::path tests cases runner $f] $dir
    }
    set f [open [file join $dir known_misses.txt] w]
    puts $f [join $misses \n]
    close $f
    lassign [agtest::run [info nameofexecutable] [file join $dir all.tcl] {*}$args] code out
    # Drop the line that exec adds for a non-zero exit
    regsub {\nchild process exited abnormally$} $out "" out
    set lines [split [string trim $out] \n]
    return [list $code [lindex $lines end] $out]
}

test runner-1.1 {a listed miss that is skipped neither passes nor fails} -body {
    lassign [run_suite {"sample-2: needs a tool this machine lacks"}] code last out
    list $code $last [string match "*known miss: sample-2: needs a tool*" $out]
} -result {0 {1 passed, 0 failed} 1}

test runner-1.2 {a skipped test that is not listed fails} -body {
    lassign [run_suite {}] code last out
    list $code $last [string match "*FAILED: sample.test: sample-2 skipped*" $out]
} -result {1 {1 passed, 1 failed} 1}

test runner-1.3 {a listed miss that ran and passed fails the run} -body {
    lassign [run_suite {"sample-1: stale" "sample-2: needs a tool"}] code last out
    list $code $last [string match "*FAILED: known_misses.txt lists sample-1, which ran and passed*" $out]
} -result {1 {1 passed, 1 failed} 1}

test runner-1.4 {a listed miss that did not run fails a whole run} -body {
    lassign [run_suite {"sample-9: gone" "sample-2: needs a tool"}] code last out
    list $code $last [string match "*FAILED: known_misses.txt lists sample-9, which did not run*" $out]
} -result {1 {1 passed, 1 failed} 1}

test runner-1.5 {a listed miss that did not run is only noted when some files ran} -body {
    lassign [run_suite {"sample-9: gone" "sample-2: needs a tool"} sample.test sample] code last out
    list $code $last [string match "*note: known_misses.txt lists sample-9, which did not run*" $out]
} -result {0 {1 passed, 0 failed} 1}

test runner-1.6 {a known_misses.txt line without a reason fails} -body {
    lassign [run_suite {"sample-2"}] code last out
    list $code [string match "*not 'NAME: reason'*" $out]
} -result {1 1}

test runner-1.7 {a file that stops before its end counts as a failed test} -body {
    lassign [run_suite {} broken.test] code last out
    list $code $last [string match "*broken.test: could not be loaded or stopped before its end*" $out]
} -result {1 {1 passed, 1 failed} 1}

agtest::finish
