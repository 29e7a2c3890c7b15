# Waveform study without ngspice

# Stand in for ngspice under the input waveform study: answer every echo
# line of a deck with the figures of synthetic edges, so that the tests
# reach the study's reader and checks without a simulation.
# tests/waveform.test sources it and calls offline::install; run as a
# main script, it runs the study's main procedure offline:
#
#   tclsh tests/cases/waveform/offline.tcl SETTINGS ?CORNER ...?
#
# SETTINGS is a dict over offline::defaults.  Delays are set against the
# Liberty figures in SETTINGS arcs, so the printed errors have hand values:
# the real edge gives the Liberty delay times 1.05, and the ramp, the trim
# shape and the chain shape give 0.80, 0.88 and 0.97 of the real delay.
# Each session prints "stand-in, no ngspice" in place of its CPU seconds.

namespace eval offline {
    # Edge shapes: time from the 1% point in 20%-80% transitions at each
    # share, linear between these points; the rising edge's tail is long
    variable shapes {
        rise {0.01 0 0.10 0.18 0.20 0.33 0.50 0.78 0.80 1.33 0.90 1.68 0.99 2.26}
        fall {0.01 0 0.10 0.49 0.20 0.81 0.50 1.34 0.80 1.81 0.90 2.01 0.99 2.62}
    }
    # Delays of each driven label over the real delay
    variable ratios {ramp 0.80 trim 0.88 chain 0.97}

    # Settings:
    #   vdd, slew     the corner's supply, V, and target transition, s
    #   arcs          CELL -> {rise NS fall NS sense SENSE}: the Liberty's
    #                 delays of the cell's slowest arc at the grid point
    #   means         COUNT -> the chain edge's mean transition over the slew
    #   rise_share    a chain rise's transition over the mean (the fall's is
    #                 two less this)
    #   stretch       {LABEL EDGE} -> factor on that driven edge's transition
    #   real          the real delay over the Liberty's
    #   set           {KIND LABEL COPY KEY VALUE} each: a figure printed as
    #                 VALUE ("" for a failed meas); LABEL and COPY are globs
    #   drop          {KIND LABEL COPY} each: lines left out
    #   extra         lines added at the end
    #   build         the study's work folder
    #   output        the file the study writes its shape to
    variable defaults {
        vdd 0.5 slew 1e-7 arcs {} means {3 0.97 4 1.06} rise_share 1.25 stretch {}
        real 1.05 set {} drop {} extra {} build "" output ""
    }
    variable settings $defaults

    proc configure {args} {
        variable defaults
        variable settings
        set settings [dict merge $defaults {*}$args]
    }

    # Time along a shape at a share
    proc shape_time {edge share} {
        variable shapes
        set points [dict get $shapes $edge]
        foreach {sa ta} [lrange $points 0 end-2] {sb tb} [lrange $points 2 end] {
            if {$share >= $sa && $share <= $sb} {
                return [expr {$ta + ($tb - $ta) * ($share - $sa) / ($sb - $sa)}]
            }
        }
        error "offline: no share $share on the $edge shape"
    }

    # The chain count nearest the target, by the settings' means
    proc nearest {} {
        variable settings
        set best ""
        dict for {count mean} [dict get $settings means] {
            if {$best eq "" || abs($mean - 1) < abs([dict get $settings means $best] - 1)} { set best $count }
        }
        return $best
    }

    # Transition of a chain edge at COUNT
    proc chain_transition {count edge} {
        variable settings
        set mean [expr {[dict get $settings slew] * [dict get $settings means $count]}]
        set share [dict get $settings rise_share]
        return [expr {$mean * ($edge eq "rise" ? $share : 2 - $share)}]
    }

    # One figure of one echo line
    proc figure {kind label copy key} {
        variable settings
        variable ratios
        set vdd [dict get $settings vdd]
        set bench [regsub {_count\d+$} $copy ""]
        set cell [regsub {_fanout$} $bench ""]
        set arc [dict get $settings arcs $cell]
        set positive [expr {[dict get $arc sense] eq "positive_unate"}]
        # Take a crossing: r20 is 20% of the rise
        if {[regexp {^([rf])(\d\d)$} $key -> letter percent]} {
            set edge [expr {$letter eq "r" ? "rise" : "fall"}]
            if {$kind eq "CHAIN"} {
                regexp {_count(\d+)$} $copy -> count
                set transition [chain_transition $count $edge]
            } else {
                set transition [chain_transition [nearest] $edge]
            }
            if {$kind eq "DRIVE" && [dict exists $settings stretch [list $label $edge]]} {
                set transition [expr {$transition * [dict get $settings stretch [list $label $edge]]}]
            }
            set start [expr {$edge eq "rise" ? 1e-9 : 1e-6}]
            return [expr {$start + $transition * [shape_time $edge [expr {[scan $percent %d] / 100.0}]]}]
        }
        # Take a delay: delay1 follows the input's rise
        if {[regexp {^delay([12])$} $key -> n]} {
            set out [expr {($n == 1) == $positive ? "rise" : "fall"}]
            set liberty [expr {[dict get $arc $out] * 1e-9}]
            set real [expr {$liberty * [dict get $settings real]}]
            if {$kind eq "CHAIN"} { return $real }
            return [expr {$real * [dict get $ratios $label]}]
        }
        # Take the levels at the end of each window
        switch -- $key {
            in1 { return $vdd }
            in2 { return 0 }
            out1 { return [expr {$positive ? $vdd : 0}] }
            out2 { return [expr {$positive ? 0 : $vdd}] }
        }
        error "offline: no figure $key"
    }

    # Answer a deck: each echo line with its figures, in a log beside it
    proc ngspice {deck} {
        variable settings
        set f [open $deck r]
        set text [read $f]
        close $f
        set lines [list "Circuit: [lindex [split $text \n] 0]" "Note: offline stand-in for ngspice"]
        foreach line [split $text \n] {
            if {![regexp {^echo "(.*)"$} $line -> words]} { continue }
            set words [split $words]
            lassign $words kind - label - copy
            set dropped 0
            foreach d [dict get $settings drop] {
                lassign $d k l c
                if {$k eq $kind && [string match $l $label] && [string match $c $copy]} { set dropped 1 }
            }
            if {$dropped} { continue }
            set out [lrange $words 0 4]
            foreach {key value} [lrange $words 5 end] {
                if {![string match {$&*} $value]} { error "offline: $deck: no measure in '$key $value'" }
                set value [format %.12g [figure $kind $label $copy $key]]
                foreach s [dict get $settings set] {
                    lassign $s k l c name v
                    if {$k eq $kind && [string match $l $label] && [string match $c $copy] && $name eq $key} {
                        set value $v
                    }
                }
                lappend out $key $value
            }
            lappend lines [join $out " "]
        }
        lappend lines {*}[dict get $settings extra] "Total CPU time (seconds) = 0.000"
        set log [file rootname $deck].log
        set f [open $log w]
        puts $f [join $lines \n]
        close $f
        return [dict create cpu 0.0 points 0 log $log]
    }

    # Put the stand-in in place of ngspice, of the extracted netlists and
    # of the line that prints a session's CPU seconds
    proc install {} {
        proc ::run::ngspice {deck} { offline::ngspice $deck }
        proc ::deck::netlist {cell extracted} { return [file join $extracted $cell.spice] }
        proc ::waveform::session {name r} { puts "waveform: $name: stand-in, no ngspice" }
    }
}

# Run the study's main procedure offline
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    offline::configure [lindex $argv 0]
    foreach key {build output} {
        if {[dict get $offline::settings $key] eq ""} {
            puts stderr "offline: the settings name no $key"
            exit 1
        }
    }
    source [file join [file dirname [file normalize [info script]]] .. .. .. studies waveform waveform.tcl]
    offline::install
    set waveform::build [dict get $offline::settings build]
    set waveform::output [dict get $offline::settings output]
    set corners [lrange $argv 1 end]
    if {[catch {waveform::main [expr {[llength $corners] ? $corners : $waveform::corners}]} message]} {
        puts stderr $message
        exit 1
    }
}
