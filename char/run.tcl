# Characterisation runs

source [file join [file dirname [info script]] measure.tcl]

namespace eval run {
    # Windows the scale run tries, ns: a fixed count, each ten times the
    # last, so a slow corner costs one more model load, not a guess
    variable windows {2000 20000 200000 2000000 20000000}

    # Run ngspice on DECK in its folder with one thread; return a dict of
    # cpu seconds and accepted time points
    proc ngspice {deck {label char}} {
        set folder [file dirname $deck]
        set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        # Use the kit's init file beside the deck, as the kit asks, with
        # one thread added
        set init [file join $pdk sky130A libs.tech combined spinit]
        set f [open [file join $folder .spiceinit] w]
        if {[file isfile $init]} {
            set g [open $init r]
            puts -nonewline $f [read $g]
            close $g
        }
        puts $f "set num_threads=1"
        close $f
        set log [file join $folder [file rootname [file tail $deck]].log]
        set err [file join $folder [file rootname [file tail $deck]].err]
        set ::env(OMP_NUM_THREADS) 1
        # Run under bash so that `times` reports ngspice's CPU seconds; tee
        # the output to the log and read it as it comes, line-buffered by
        # stdbuf, to print each ARC line the deck echoes
        set script "cd [list $folder] && stdbuf -oL ngspice -b [list [file tail $deck]] 2> [list $err] | tee [list $log];\
rc=\${PIPESTATUS\[0\]}; times; exit \$rc"
        set chan [open |[list bash -c $script] r]
        set last {}
        while {[gets $chan line] >= 0} {
            if {[regexp {^(ARC|PINS) (\d+ of \d+): (.*)$} $line -> kind count what]} {
                puts "$label: [expr {$kind eq "ARC" ? "arc" : "pin load"}] $count, $what"
                flush stdout
            }
            set last [lrange [concat $last [list $line]] end-1 end]
        }
        if {[catch {close $chan} message options]} {
            set code [lindex [dict get $options -errorcode] end]
            error "run: ngspice failed on $deck (exit $code); see $log and $err"
        }
        # The second line of `times` is the children's user and system time
        if {[llength $last] < 2 || ![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} [lindex $last end] -> um us sm ss]} {
            error "run: no CPU time for $deck in '[join $last \n]'"
        }
        set cpu [expr {60 * $um + $us + 60 * $sm + $ss}]
        set points ""
        set f [open $log r]
        foreach line [split [read $f] \n] {
            if {[regexp {^Accepted timepoints = (\d+)} [string trim $line] -> n]} { set points $n }
        }
        close $f
        if {$points eq ""} { error "run: $log has no count of accepted time points" }
        return [dict create cpu [format %.1f $cpu] points $points log $log]
    }

    proc scale {corner options} {
        variable windows
        set folder [file join [dict get $options build] $corner scale]
        file delete -force $folder
        file mkdir $folder
        set c [deck::corner $corner [dict get $options limits]]
        set inv [cells::family_get [dict get $options family] reference]
        set cpu 0
        set tries 0
        foreach window $windows {
            incr tries
            deck::write [file join $folder scale.sp] [deck::scale_deck $corner $window $options]
            set r [ngspice [file join $folder scale.sp]]
            set cpu [expr {$cpu + [dict get $r cpu]}]
            if {![catch {measure::scale $corner [dict get $r log] [dict get $c vdd] $inv} d]} {
                set out [file join [dict get $options build] $corner scale.txt]
                set f [open $out w]
                puts $f "# $inv FO4 at $corner, from char/run.tcl scale; window $window ns"
                puts $f "reference $inv"
                puts $f "corner $corner"
                dict for {k v} $d { puts $f "$k $v" }
                puts $f "window_ns $window"
                puts $f "cpu_seconds [format %.1f $cpu]"
                puts $f "timepoints [dict get $r points]"
                close $f
                puts "char: $corner scale: $inv FO4 [dict get $d fo4_ns] ns, window $window ns, $tries tries, [format %.1f $cpu] s CPU"
                return
            }
            puts "char: $corner scale: window $window ns too short or failed: $d"
        }
        error "run: $corner scale: no window of $windows ns gave every edge of $inv"
    }

    proc cell {cell corner options} {
        set folder [file join [dict get $options build] $corner $cell]
        file delete -force $folder
        file mkdir $folder
        if {[dict get $options scale] eq ""} {
            dict set options scale [file join [dict get $options build] $corner scale.txt]
        }
        set deckfile [file join $folder $cell.sp]
        deck::write $deckfile [deck::cell_deck $cell $corner $options]
        puts "char: $cell at $corner: running [file tail $deckfile]"
        set r [ngspice $deckfile "char: $cell at $corner"]
        set d [measure::cell $cell $corner [dict get $r log] [dict get $options scale] $options]
        # Centre the pin-load bench's sweep on the charge over swing just
        # read.  It runs as a session of its own: ngspice loads the kit's
        # models into a second circuit of one session about three times as
        # slowly as into a fresh one.
        set pinsfile [file join $folder [deck::pins_name $cell]]
        deck::write $pinsfile [deck::pins_deck $cell $corner $options [dict get $d capacitance]]
        puts "char: $cell at $corner: running [file tail $pinsfile]"
        set p [ngspice $pinsfile "char: $cell at $corner"]
        set d [measure::pin_loads $cell $corner $d [dict get $p log] $options]
        measure::write_data [file join $folder $cell.data] $d
        set cpu [format %.1f [expr {[dict get $r cpu] + [dict get $p cpu]}]]
        set points [expr {[dict get $r points] + [dict get $p points]}]
        set f [open [file join $folder budget.txt] w]
        puts $f "cpu_seconds $cpu"
        puts $f "timepoints $points"
        puts $f "pin_load_cpu_seconds [dict get $p cpu]"
        puts $f "pin_load_timepoints [dict get $p points]"
        close $f
        puts "char: $cell at $corner: $points time points ([dict get $p points] of them the pin loads'),\
$cpu s CPU ([dict get $p cpu] s the pin loads')"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            scale {
                set corner [lindex $argv 1]
                set rest [lrange $argv 2 end]
            }
            cell {
                set cell [lindex $argv 1]
                set corner [lindex $argv 2]
                set rest [lrange $argv 3 end]
            }
            default { error "usage: tclsh char/run.tcl scale CORNER ?options? | cell CELL CORNER ?options?" }
        }
        set build [file join $deck::root build char]
        set i [lsearch -exact $rest -build]
        if {$i >= 0} {
            # Take a relative folder from here: ngspice runs inside it
            set build [file normalize [lindex $rest [expr {$i + 1}]]]
            set rest [lreplace $rest $i [expr {$i + 1}]]
        }
        set o [deck::options $rest]
        dict set o build $build
        if {[lindex $argv 0] eq "scale"} {
            run::scale $corner $o
        } else {
            run::cell $cell $corner $o
        }
    } message]} {
        puts stderr "char: $message"
        exit 1
    }
}
