# Test harness

package require Tcl 8.6
# Load tcltest; our own `test` records each result, tcltest's stays as
# tcltest::test
package require tcltest 2.2
namespace import -force ::tcltest::*
rename ::test {}

namespace eval agtest {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable tmp ""
    variable results ""
    variable skipreason ""

    proc tmpbase {} {
        foreach v {TMPDIR TEMP TMP} {
            if {[info exists ::env($v)] && [file isdirectory $::env($v)]} {
                return $::env($v)
            }
        }
        return /tmp
    }

    # A fresh folder under the file's temporary folder.
    proc tmpdir {{name d}} {
        variable tmp
        set i 0
        while {[file exists [file join $tmp work $name$i]]} { incr i }
        set d [file join $tmp work $name$i]
        file mkdir $d
        return $d
    }

    # Give the file a private temporary folder and HOME, so that no
    # user's rc files are read and an empty or unset HOME does no harm
    proc init {} {
        variable tmp
        variable results
        set base [tmpbase]
        for {set i 0} {$i < 100} {incr i} {
            set d [file join $base agtest-[pid]-[clock clicks]-$i]
            if {![file exists $d]} { break }
        }
        file mkdir $d
        set tmp $d
        # A HOME that exists and is ours.
        set ::env(HOME) [file join $tmp home]
        file mkdir $::env(HOME)
        if {[info exists ::env(AGTEST_RESULTS)] && $::env(AGTEST_RESULTS) ne ""} {
            set results $::env(AGTEST_RESULTS)
            close [open $results w]
        }
        file mkdir [file join $tmp tcltest]
        tcltest::configure -tmpdir [file join $tmp tcltest] -verbose {body error skip}
    }

    # Record one line for tests/all.tcl in the file named by AGTEST_RESULTS:
    # "NAME passed|failed|skipped REASON", "NAME figure VALUE", and "-done-"
    # once the file has run to its end
    proc record {name result reason} {
        variable results
        if {$results eq ""} { return }
        set f [open $results a]
        puts $f [list $name $result $reason]
        close $f
    }

    # The project's files: a path relative to the repository root.
    proc path {args} {
        variable root
        return [file join $root {*}$args]
    }

    # Fail unless the named tool is on PATH (a test that needs it then
    # errors with a clear message instead of being skipped).
    proc need_tool {tool} {
        if {[auto_execok $tool] eq ""} {
            error "needs '$tool' on PATH, which is missing"
        }
        return [lindex [auto_execok $tool] 0]
    }

    proc need_file {path what} {
        if {![file exists $path]} {
            error "needs $what '$path', which is missing"
        }
        return $path
    }

    proc pdk_root {} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "needs PDK_ROOT set to the kit's root, which is unset"
        }
        need_file [file join $::env(PDK_ROOT) sky130A] "the kit (PDK_ROOT/sky130A)"
        return $::env(PDK_ROOT)
    }

    # The Python with the klayout module; `make test` sets PYTHON_EXE
    proc python {} {
        if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
            error "needs PYTHON_EXE set to the Python with the klayout module, which is unset"
        }
        return [need_file $::env(PYTHON_EXE) "the Python with the klayout module (PYTHON_EXE)"]
    }

    # Run a command; return {exitcode output}.
    proc run {args} {
        set rc [catch {exec {*}$args 2>@1} out opts]
        if {$rc == 0} { return [list 0 $out] }
        set ec [lindex [dict get $opts -errorcode] 0]
        if {$ec eq "CHILDSTATUS"} {
            return [list [lindex [dict get $opts -errorcode] 2] $out]
        }
        return [list -1 $out]
    }

    # Report the figure of test NAME, a percent, which tests/all.tcl holds
    # inside the band that tests/known_misses.txt gives a listed miss
    proc figure {name value} {
        puts "figure of $name: $value"
        record $name figure $value
    }

    proc finish {} {
        variable tmp
        tcltest::cleanupTests
        record -done- done ""
        if {$tmp ne "" && ![info exists ::env(AGTEST_KEEP)]} {
            catch {file delete -force $tmp}
        }
    }
}

# test NAME DESCRIPTION ?options...?  (as tcltest::test); the result is
# recorded for tests/all.tcl.
proc test {name args} {
    set before [array get ::tcltest::numTests]
    array set b $before
    uplevel 1 [list ::tcltest::test $name {*}$args]
    set result failed
    set reason ""
    if {$::tcltest::numTests(Passed) > $b(Passed)} {
        set result passed
    } elseif {$::tcltest::numTests(Skipped) > $b(Skipped)} {
        set result skipped
        set i [lsearch -exact $args -constraints]
        if {$i >= 0} {
            set reason "constraints [lindex $args [expr {$i + 1}]]"
        }
    }
    agtest::record $name $result $reason
}

agtest::init
