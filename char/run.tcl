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

    # Bisect several brackets in lockstep.  BRACKETS: dict of name and
    # {A B}; JUDGE, a command prefix, takes a dict of key and point and
    # returns a dict of key and {holds record}.  Both ends are judged
    # first, keyed {name 0} and {name 1}, and exactly one of each bracket
    # must hold.  Returns a dict of name and {point record} of the end that
    # holds after STEPS halvings, a count, never a time.
    proc bisect {judge brackets steps} {
        set ends [dict create]
        dict for {name pair} $brackets {
            if {[llength $pair] != 2 || ![deck::finite [lindex $pair 0]] || ![deck::finite [lindex $pair 1]]} {
                error "run: bracket $name '$pair' is not two numbers"
            }
            dict set ends [list $name 0] [lindex $pair 0]
            dict set ends [list $name 1] [lindex $pair 1]
        }
        set judged [{*}$judge $ends]
        set state [dict create]
        dict for {name pair} $brackets {
            lassign $pair a b
            lassign [dict get $judged [list $name 0]] holds_a record_a
            lassign [dict get $judged [list $name 1]] holds_b record_b
            if {$holds_a == $holds_b} {
                error "run: $name: the bracket [deck::figure $a] to [deck::figure $b] does not hold the change\
(both ends [expr {$holds_a ? "hold" : "fail"}])"
            }
            dict set state $name [expr {$holds_a ? [list $a $record_a $b] : [list $b $record_b $a]}]
        }
        for {set k 0} {$k < $steps} {incr k} {
            set middles [dict create]
            dict for {name kept} $state {
                dict set middles $name [expr {([lindex $kept 0] + [lindex $kept 2]) / 2.0}]
            }
            set judged [{*}$judge $middles]
            dict for {name middle} $middles {
                lassign [dict get $judged $name] holds record
                if {$holds} {
                    dict set state $name [list $middle $record [lindex [dict get $state $name] 2]]
                } else {
                    dict set state $name [lreplace [dict get $state $name] 2 2 $middle]
                }
            }
        }
        set out [dict create]
        dict for {name kept} $state { dict set out $name [lrange $kept 0 1] }
        return $out
    }

    # The flop's constraint grid: 1-based indexes of the slews that D and
    # the clock take, each bracket's half width in CLK-to-Q, and the
    # bisection's steps (DR-10)
    variable constraint_slews {1 3 5}
    variable bracket_factor 1.5
    variable steps 8

    # A bisection's name from its key: the name, or {name end}
    proc name_of {key} { return [expr {[llength $key] == 2 ? [lindex $key 0] : $key}] }

    # One session of setup and hold trials: POINTS, a dict of key and
    # offset, each key a bisection's name {kind criterion edge i j} or
    # {name end}; STATE holds the references, found in the first session.
    # Returns a dict of key and {holds record}.
    proc trial_session {cell corner options folder state points} {
        variable constraint_slews
        upvar #0 $state S
        set slews [dict get $S data slews]
        set vdd [dict get $S data vdd]
        dict incr S sessions
        set n [dict get $S sessions]
        set trials {}
        set names [dict create]
        set k 0
        if {$n == 1} {
            # References: the clock slews and Q's edges with D steady
            foreach j $constraint_slews {
                foreach edge {rise fall} {
                    set key ref_${edge}_$j
                    lappend trials [dict create key $key kind reference edge $edge \
                        d_slew [lindex $slews 2] clk_slew [lindex $slews [expr {$j - 1}]] offset 0]
                }
            }
        }
        dict for {key offset} $points {
            lassign [name_of $key] kind criterion edge i j
            set label t[incr k]
            dict set names $label $key
            lappend trials [dict create key $label kind $kind edge $edge offset [deck::figure $offset] \
                d_slew [lindex $slews [expr {$i - 1}]] clk_slew [lindex $slews [expr {$j - 1}]]]
        }
        set deckfile [file join $folder trials$n.sp]
        deck::write $deckfile [deck::trial_deck $cell $corner $options $trials [dict get $S bracket]]
        set r [ngspice $deckfile "char: $cell at $corner: trials $n"]
        dict incr S cpu_milli [expr {round([dict get $r cpu] * 1000)}]
        dict incr S points [dict get $r points]
        set where "$cell at $corner: [file tail $deckfile]"
        set read [measure::trials [dict get $r log] $where]
        if {[dict size $read] != [llength $trials]} {
            error "measure: $where: [dict size $read] trials read, [llength $trials] written"
        }
        if {$n == 1} {
            foreach j $constraint_slews {
                foreach edge {rise fall} {
                    set key ref_${edge}_$j
                    if {![dict exists $read $key]} { error "measure: $where: no trial $key" }
                    lassign [measure::judge [dict get $read $key] $vdd wrong 0 "$where: $key"] holds record
                    if {!$holds} { error "measure: $where: $key: the flop does not capture with D steady" }
                    dict set S reference [expr {$edge eq "rise"}] $j [dict get $record tcq]
                }
            }
        }
        set out [dict create]
        dict for {label key} $names {
            if {![dict exists $read $label]} { error "measure: $where: no trial $label" }
            lassign [name_of $key] kind criterion edge i j
            set t [dict get $read $label]
            set reference [dict get $S reference [dict get $t captured] $j]
            dict set out $key [measure::judge $t $vdd $criterion $reference "$where: $label ([join [name_of $key]])"]
        }
        puts "char: $cell at $corner: trials $n: [llength $trials] trials, [dict get $r cpu] s CPU"
        flush stdout
        return $out
    }

    # Setup and hold of a flop on DATA, its CLK-to-Q read: for each
    # criterion (growth, the Liberty's; wrong, the latest D still
    # captured), kind and D edge, a 3 x 3 table of D slew by clock slew
    proc constraints {cell corner options folder data} {
        variable constraint_slews
        variable bracket_factor
        variable steps
        lassign $deck::capacitance_point - load_j
        set tcq [dict get $data clock_to_q]
        set brackets [dict create]
        set widest 0
        foreach kind {setup hold} {
            foreach criterion {growth wrong} {
                foreach edge {rise fall} {
                    foreach i $constraint_slews {
                        foreach j $constraint_slews {
                            # Bracket CLK-to-Q either side of the clock
                            # edge: setup holds with D early, hold with D
                            # changing late
                            set t [expr {max([lindex [dict get $tcq cell_rise] $j-1 $load_j-1],
                                             [lindex [dict get $tcq cell_fall] $j-1 $load_j-1])}]
                            set b [expr {$bracket_factor * $t}]
                            set widest [expr {max($widest, $b)}]
                            dict set brackets [list $kind $criterion $edge $i $j] [list $b [expr {-$b}]]
                        }
                    }
                }
            }
        }
        set ::run::session [dict create data $data bracket [deck::figure [expr {$widest * 1.0001}]] sessions 0 cpu_milli 0 points 0]
        set found [bisect [list run::trial_session $cell $corner $options $folder ::run::session] $brackets $steps]
        set out [dict create slews [lmap i $constraint_slews { lindex [dict get $data slews] $i-1 }] \
                     steps $steps bracket_factor $bracket_factor]
        foreach kind {setup hold} {
            foreach criterion {growth wrong} {
                foreach edge {rise fall} {
                    set rows {}
                    foreach i $constraint_slews {
                        set row {}
                        foreach j $constraint_slews {
                            lappend row [deck::figure [lindex [dict get $found [list $kind $criterion $edge $i $j]] 0]]
                        }
                        lappend rows $row
                    }
                    dict set out $criterion $kind $edge $rows
                }
            }
        }
        dict set out reference [dict get $::run::session reference]
        return [list $out [dict get $::run::session sessions] [expr {[dict get $::run::session cpu_milli] / 1000.0}] \
                    [dict get $::run::session points]]
    }

    # Write the wrong-value points, one a line: kind, D edge, D slew and
    # clock slew (ns), and D's 50% point before (setup) or after (hold) the
    # clock's, ns
    proc write_wrong_value {path cell corner constraints} {
        set f [open $path w]
        puts $f "# $cell wrong-value points at $corner, written by char/run.tcl: the latest D still captured"
        puts $f "# (setup, ns before the clock) and the earliest D change that keeps the capture (hold, ns after)"
        puts $f "# kind edge d_slew_ns clk_slew_ns time_ns"
        set slews [dict get $constraints slews]
        foreach kind {setup hold} {
            foreach edge {rise fall} {
                foreach ds $slews row [dict get $constraints wrong $kind $edge] {
                    foreach cs $slews value $row { puts $f "$kind $edge $ds $cs $value" }
                }
            }
        }
        close $f
    }

    # Read a wrong-value file: dict of {kind edge d_slew clk_slew} and
    # time, ns; a garbled, repeated or missing line fails
    proc read_wrong_value {path} {
        if {![file isfile $path]} { error "run: no wrong-value file $path" }
        set f [open $path r]
        set lines [split [read $f] \n]
        close $f
        set out [dict create]
        set n 0
        foreach line $lines {
            incr n
            if {[regexp {^\s*(#.*)?$} $line]} { continue }
            if {![regexp {^(setup|hold) (rise|fall) (\S+) (\S+) (\S+)$} $line -> kind edge ds cs value]
                    || ![deck::finite $ds] || ![deck::finite $cs] || ![deck::finite $value] || $ds <= 0 || $cs <= 0} {
                error "run: $path:$n: '$line' is not a kind, an edge, two slews and a time"
            }
            set key [list $kind $edge $ds $cs]
            if {[dict exists $out $key]} { error "run: $path:$n: $kind $edge at $ds, $cs ns a second time" }
            dict set out $key $value
        }
        set slews [lsort -unique -real [lmap k [dict keys $out] { lindex $k 2 }]]
        set expected [expr {4 * [llength $slews] * [llength $slews]}]
        if {[dict size $out] != $expected || [llength $slews] != 3} {
            error "run: $path holds [dict size $out] points, not 36 on 3 slews"
        }
        return $out
    }

    # One flop's session: the deck, the pin-load bench, then the setup and
    # hold trials
    proc flop_cell {cell corner options folder} {
        set deckfile [file join $folder $cell.sp]
        deck::write $deckfile [deck::cell_deck $cell $corner $options]
        puts "char: $cell at $corner: running [file tail $deckfile]"
        set r [ngspice $deckfile "char: $cell at $corner"]
        set d [measure::flop $cell $corner [dict get $r log] [dict get $options scale] $options]
        set pinsfile [file join $folder [deck::pins_name $cell]]
        deck::write $pinsfile [deck::pins_deck $cell $corner $options [dict get $d capacitance]]
        puts "char: $cell at $corner: running [file tail $pinsfile]"
        set p [ngspice $pinsfile "char: $cell at $corner"]
        set d [measure::pin_loads $cell $corner $d [dict get $p log] $options]
        puts "char: $cell at $corner: setup and hold, $run::steps bisection steps"
        lassign [constraints $cell $corner $options $folder $d] found sessions trial_cpu trial_points
        dict set d constraints $found
        measure::write_data [file join $folder $cell.data] $d
        write_wrong_value [file join $folder wrong_value.txt] $cell $corner $found
        set cpu [format %.1f [expr {[dict get $r cpu] + [dict get $p cpu] + $trial_cpu}]]
        set points [expr {[dict get $r points] + [dict get $p points] + $trial_points}]
        set f [open [file join $folder budget.txt] w]
        puts $f "cpu_seconds $cpu"
        puts $f "timepoints $points"
        puts $f "pin_load_cpu_seconds [dict get $p cpu]"
        puts $f "pin_load_timepoints [dict get $p points]"
        puts $f "trial_sessions $sessions"
        puts $f "trial_cpu_seconds [format %.1f $trial_cpu]"
        puts $f "trial_timepoints $trial_points"
        close $f
        puts "char: $cell at $corner: $points time points ([dict get $p points] the pin loads', $trial_points the\
$sessions trial sessions'), $cpu s CPU ([dict get $p cpu] s and [format %.1f $trial_cpu] s)"
    }

    proc cell {cell corner options} {
        set folder [file join [dict get $options build] $corner $cell]
        file delete -force $folder
        file mkdir $folder
        if {[dict get $options scale] eq ""} {
            dict set options scale [file join [dict get $options build] $corner scale.txt]
        }
        if {[cells::sequential $cell]} { return [flop_cell $cell $corner $options $folder] }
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
