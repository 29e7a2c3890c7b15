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

test runner-1.8 {-help prints the usage and runs nothing; another option fails} -body {
    lassign [run_suite {} sample.test -help] code last out
    lassign [run_suite {} sample.test -fast] code2 last2 out2
    list $code [string match "usage: tclsh tests/all.tcl*" $out] [string match "*====*" $out] \
        $code2 $last2 [string match "unknown option -fast*" $out2]
} -result {0 1 0 1 {0 passed, 1 failed} 1}

# --- listed misses with a band ----------------------------------------------

puts "runner: bands of listed misses (band-1 reports 14.3)"

# Run band.test, whose band-1 reports 14.3, with band-1 listed as LINE
proc band_suite {line} { run_suite [list $line] band.test }

test runner-2.1 {a figure inside its band, or on either end, is a listed miss} -body {
    set out {}
    foreach band {{+10% to +20%} {14.3% to 20%} {+10% to +14.3%} {14.29% to 14.31%}} {
        lassign [band_suite "band-1: band $band: reason"] code last text
        lappend out $code $last [string match "*known miss: band-1: +14.3% (band *): reason*" $text]
    }
    set out
} -result {0 {0 passed, 0 failed} 1 0 {0 passed, 0 failed} 1 0 {0 passed, 0 failed} 1 0 {0 passed, 0 failed} 1}

# 015 is fifteen, which Tcl's expr would read as octal 13
test runner-2.2 {a figure just past either end of its band fails the run} -body {
    set out {}
    foreach band {{+14.31% to +20%} {+10% to +14.29%} {-20% to -10%} {015% to 20%}} {
        lassign [band_suite "band-1: band $band: reason"] code last text
        lappend out $code $last [string match "*FAILED: band.test: band-1 is +14.3%, outside its band * in known_misses.txt*" $text]
    }
    set out
} -result {1 {0 passed, 1 failed} 1 1 {0 passed, 1 failed} 1 1 {0 passed, 1 failed} 1 1 {0 passed, 1 failed} 1}

test runner-2.3 {a garbled band line fails the run before any file runs} -body {
    set out {}
    foreach line {
        "band-1: band 10 to 20%: reason"
        "band-1: band +10% - +20%: reason"
        "band-1: band +10% to +20%"
        "band-1: band +10% to +20%:"
        "band-1: band +20% to +10%: reversed"
        "band-1: band +10% to +10%: empty"
        "band-1: band nan% to +20%: reason"
        "band-1: band +10% to 1e999%: reason"
        "band-1: band 0x1F% to +20%: reason"
    } {
        lassign [band_suite $line] code last text
        lappend out [list $code $last [string match "*not 'NAME: band LOW% to HIGH%: reason*" $text] \
                         [string match "*====*" $text]]
    }
    lsort -unique $out
} -result {{1 {0 passed, 1 failed} 1 0}}

test runner-2.4 {a banded miss that reports no figure, or one that is not a number, fails} -body {
    lassign [run_suite {"sample-2: band +10% to +20%: reason"}] code last text
    lassign [run_suite {"nan-1: band +10% to +20%: reason"} nan_figure.test] code2 last2 text2
    list $code $last [string match "*FAILED: sample.test: sample-2 has a band +10% to +20% in known_misses.txt but reported no figure*" $text] \
         $code2 $last2 [string match "*FAILED: nan_figure.test: nan-1 reported the figure 'nan', not a number*" $text2]
} -result {1 {1 passed, 1 failed} 1 1 {0 passed, 1 failed} 1}

test runner-2.5 {a banded miss that ran and passed fails the run} -body {
    lassign [run_suite {"sample-1: band +10% to +20%: stale" "sample-2: needs a tool"}] code last text
    list $code $last [string match "*FAILED: known_misses.txt lists sample-1, which ran and passed*" $text]
} -result {1 {1 passed, 1 failed} 1}

test runner-2.6 {a figure of a test without a band changes nothing} -body {
    lassign [band_suite "band-1: needs a tool"] code last text
    list $code $last [string match "*known miss: band-1: needs a tool*" $text]
} -result {0 {0 passed, 0 failed} 1}

agtest::finish
