# Test suite runner

# Run every tests/*.test with tcltest, each file in a tclsh process of its
# own, and print as the last line "N passed, N failed" summed over all
# files; exit 1 when anything failed.  A skipped test counts as failed
# unless tests/known_misses.txt lists it ("NAME: reason" a line): a listed
# miss prints as "known miss: NAME: reason" and neither passes nor fails.
# A listed miss that ran and passed fails the run, and so does one that did
# not run when every file ran.  A file that cannot be loaded, or stops
# before its end, counts as one failed test.
#
#   tclsh tests/all.tcl ?PATTERN ...?     (glob patterns of file names)
#
# It works from any folder and with an empty or unset HOME (each file gets
# a temporary HOME of its own).

set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]
# Seconds one test file may take before it is stopped and failed.
set file_timeout 110

# Known misses.
array set known {}
set kmfile [file join $here known_misses.txt]
if {[file exists $kmfile]} {
    set f [open $kmfile r]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^(\S+?):\s*(.*)$} $line -> name reason] || $reason eq ""} {
            puts "tests/known_misses.txt: not 'NAME: reason': $line"
            exit 1
        }
        set known($name) $reason
    }
    close $f
}

set patterns $argv
if {![llength $patterns]} { set patterns {*} }
set files {}
foreach p $patterns {
    foreach f [lsort [glob -nocomplain -directory $here $p.test]] {
        if {$f ni $files} { lappend files $f }
    }
}
if {![llength $files]} {
    puts "no test files in $here match: $patterns"
    puts "0 passed, 1 failed"
    exit 1
}

# Run one file; return its exit status ("timeout" if it was stopped).
proc run_file {file resfile tmpdir} {
    global tclsh file_timeout env
    set env(AGTEST_RESULTS) $resfile
    # The file's temporary folders go under the run's, which is removed at
    # the end even when a file stops before its own clean-up.
    set env(TMPDIR) $tmpdir
    set chan [open |[list $tclsh $file 2>@1] r]
    fconfigure $chan -blocking 0 -buffering line
    set pid [pid $chan]
    set ::done($chan) ""
    fileevent $chan readable [list apply {{chan} {
        while {[gets $chan line] >= 0} { puts "  $line" }
        if {[eof $chan]} { set ::done($chan) eof }
    }} $chan]
    set timer [after [expr {$file_timeout * 1000}] [list set ::done($chan) timeout]]
    vwait ::done($chan)
    after cancel $timer
    if {$::done($chan) eq "timeout"} {
        foreach p $pid { catch {exec kill $p} }
        catch {close $chan}
        return timeout
    }
    fconfigure $chan -blocking 1
    set rc 0
    if {[catch {close $chan} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set rc [lindex $ec 2]
        } else {
            set rc -1
        }
    }
    return $rc
}

# A folder for the files' result lists.
set tmpbase /tmp
foreach v {TMPDIR TEMP TMP} {
    if {[info exists env($v)] && [file isdirectory $env($v)]} { set tmpbase $env($v); break }
}
set rundir [file join $tmpbase agtest-all-[pid]-[clock clicks]]
file mkdir $rundir

set passed 0
set failed 0
set failures {}
set misses {}
set seen {}
foreach file $files {
    set tail [file tail $file]
    puts "==== $tail"
    set resfile [file join $rundir [file rootname $tail].results]
    set ftmp [file join $rundir [file rootname $tail].tmp]
    file mkdir $ftmp
    set rc [run_file $file $resfile $ftmp]
    set lines {}
    if {[file exists $resfile]} {
        set f [open $resfile r]
        set lines [split [string trim [read $f]] \n]
        close $f
        file delete $resfile
    }
    set complete 0
    foreach line $lines {
        if {$line eq ""} { continue }
        lassign $line name result reason
        if {$name eq "-done-"} { set complete 1; continue }
        lappend seen $name
        set ran($name) $result
        switch -- $result {
            passed { incr passed }
            skipped {
                if {[info exists known($name)]} {
                    lappend misses "known miss: $name: $known($name)"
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
        if {$rc eq "timeout"} {
            lappend failures "$tail: stopped after $file_timeout s"
        } else {
            lappend failures "$tail: could not be loaded or stopped before its end (exit $rc)"
        }
    }
}

# Fail a stale known miss: one that passed, or did not run in a whole run
foreach name [lsort [array names known]] {
    if {$name ni $seen} {
        if {$argv eq ""} {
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
file delete -force $rundir
puts ""
foreach m $misses { puts $m }
foreach m $failures { puts "FAILED: $m" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
