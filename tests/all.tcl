# Test suite runner

set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]

set usage {usage: tclsh tests/all.tcl ?-help? ?PATTERN ...?
Runs every tests/*.test, or those whose names without .test match a glob
PATTERN, each in a tclsh of its own, and prints "N passed, N failed" last;
exits 1 when anything failed.  A skipped test fails unless
tests/known_misses.txt lists it, as "NAME: reason" or
"NAME: band LOW% to HIGH%: reason"; a banded miss must report its figure
(agtest::figure) inside the band.}

# Print the usage, or fail on an option this runner does not take
foreach word $argv {
    if {$word in {-help -h --help}} {
        puts $usage
        exit 0
    }
    if {[string index $word 0] eq "-"} {
        puts "unknown option $word\n$usage"
        puts "0 passed, 1 failed"
        exit 1
    }
}

# A finite decimal number, figures and band ends: its value, or "" for
# anything else.  Scan it, as expr reads 010 as octal 8.
set decimal {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
proc finite {x} {
    global decimal
    if {![regexp "^$decimal\$" $x] || [scan $x %g value] != 1 || !($value > -Inf && $value < Inf)} {
        return ""
    }
    return $value
}

# Stop the run on a known_misses.txt line it cannot read
proc refuse {line form} {
    puts "tests/known_misses.txt: not '$form': $line"
    puts "0 passed, 1 failed"
    exit 1
}

# Read the known misses: reason and, for a banded miss, its band
array set known {}
array set band {}
set misses_file [file join $here known_misses.txt]
if {[file exists $misses_file]} {
    set f [open $misses_file r]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^(\S+?):\s*(.*)$} $line -> name rest] || $rest eq ""} {
            refuse $line "NAME: reason"
        }
        if {[regexp {^band\M} $rest]} {
            if {![regexp "^band ($decimal)% to ($decimal)%: *(\\S.*)\$" $rest -> low high reason]
                    || [finite $low] eq "" || [finite $high] eq "" || [finite $low] >= [finite $high]} {
                refuse $line "NAME: band LOW% to HIGH%: reason, LOW below HIGH"
            }
            set band($name) [list [finite $low] [finite $high] "band $low% to $high%"]
            set rest $reason
        }
        set known($name) $rest
    }
}

set patterns $argv
if {![llength $patterns]} { set patterns * }
set files {}
foreach pattern $patterns {
    foreach file [lsort [glob -nocomplain -directory $here $pattern.test]] {
        if {$file ni $files} { lappend files $file }
    }
}
if {![llength $files]} {
    puts "no test files in $here match: $patterns"
    puts "0 passed, 1 failed"
    exit 1
}

# Run one file to its end, its output indented; return its exit status.
# No clock stops a file: each run inside it is bounded by a count (time
# points, windows, bisection steps).
proc run_file {file results_file temporary} {
    global tclsh env
    set env(AGTEST_RESULTS) $results_file
    # Put the file's temporary folders under the run's, which goes at the
    # end even when a file stops before its own clean-up
    set env(TMPDIR) $temporary
    set chan [open |[list $tclsh $file 2>@1] r]
    while {[gets $chan line] >= 0} { puts "  $line" }
    if {![catch {close $chan} message options]} { return 0 }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} { return [lindex $code 2] }
    return -1
}

# Make a folder for the files' result lists
set base /tmp
foreach variable {TMPDIR TEMP TMP} {
    if {[info exists env($variable)] && [file isdirectory $env($variable)]} {
        set base $env($variable)
        break
    }
}
set run_folder [file join $base agtest-all-[pid]-[clock clicks]]
file mkdir $run_folder

# Judge a listed miss that was skipped: {failure text} or {miss text}
proc judge_miss {tail name} {
    global known band figure
    if {![info exists band($name)]} { return [list miss "known miss: $name: $known($name)"] }
    lassign $band($name) low high span
    if {![info exists figure($name)]} {
        return [list failure "$tail: $name has a $span in known_misses.txt but reported no figure"]
    }
    set value [finite $figure($name)]
    if {$value eq ""} {
        return [list failure "$tail: $name reported the figure '$figure($name)', not a number"]
    }
    set shown [format %+g%% $value]
    if {$value < $low || $value > $high} {
        return [list failure "$tail: $name is $shown, outside its $span in known_misses.txt"]
    }
    return [list miss "known miss: $name: $shown ($span): $known($name)"]
}

set passed 0
set failed 0
set failures {}
set misses {}
set seen {}
foreach file $files {
    set tail [file tail $file]
    puts "==== $tail"
    set results_file [file join $run_folder [file rootname $tail].results]
    set scratch [file join $run_folder [file rootname $tail].tmp]
    file mkdir $scratch
    set code [run_file $file $results_file $scratch]
    set lines {}
    if {[file exists $results_file]} {
        set f [open $results_file r]
        set lines [split [string trim [read $f]] \n]
        close $f
        file delete $results_file
    }
    # Take the figures first: a test may report its figure after its result
    array unset figure
    foreach line $lines {
        lassign $line name result value
        if {$result eq "figure"} { set figure($name) $value }
    }
    set complete 0
    foreach line $lines {
        if {$line eq ""} { continue }
        lassign $line name result reason
        if {$name eq "-done-"} { set complete 1; continue }
        if {$result eq "figure"} { continue }
        lappend seen $name
        set ran($name) $result
        switch -- $result {
            passed { incr passed }
            skipped {
                if {[info exists known($name)]} {
                    lassign [judge_miss $tail $name] kind text
                    if {$kind eq "miss"} {
                        lappend misses $text
                    } else {
                        incr failed
                        lappend failures $text
                    }
                } else {
                    incr failed
                    lappend failures "$tail: $name skipped ($reason), not in known_misses.txt"
                }
            }
            default {
                incr failed
                lappend failures "$tail: $name failed"
            }
        }
    }
    if {!$complete} {
        incr failed
        lappend failures "$tail: could not be loaded or stopped before its end (exit $code)"
    }
}

# Fail a stale known miss: one that passed, or did not run in a whole run
foreach name [lsort [array names known]] {
    if {$name ni $seen} {
        if {![llength $argv]} {
            incr failed
            lappend failures "known_misses.txt lists $name, which did not run"
        } else {
            puts "note: known_misses.txt lists $name, which did not run"
        }
    } elseif {$ran($name) eq "passed"} {
        incr failed
        lappend failures "known_misses.txt lists $name, which ran and passed"
    }
}
file delete -force $run_folder
puts ""
foreach line $misses { puts $line }
foreach line $failures { puts "FAILED: $line" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
