# Adder timing readers and checks

# Readers of the mapped netlist, OpenSTA's worst path and worst arrivals,
# and the spec period; the pick of the worst output; the hand check of a
# path against the Liberty tables.  Each reader stops on a line it cannot
# read or a section it does not find.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] char libread.tcl]

namespace eval acc8 {

    # A finite decimal number, as OpenSTA and Yosys print them
    variable decimal {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    proc number {text what} {
        variable decimal
        set t [string trim $text]
        if {![regexp "^$decimal\$" $t] || [scan $t %g value] != 1 || !($value > -Inf && $value < Inf)} {
            error "acc8: $what is not a number: '$text'"
        }
        return $value
    }

    # The spec period of CORNER, ns, from the locked limits file
    proc period {limits corner} {
        if {![file isfile $limits]} { error "acc8: no limits file $limits" }
        set f [open $limits r]
        set text [read $f]
        close $f
        set found {}
        foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
            set from [lindex $block 1]
            set rest [string range $text [expr {$from + 1}] end]
            # Stop at the next table
            if {[regexp -indices {\n\s*\[} $rest stop]} {
                set rest [string range $rest 0 [lindex $stop 0]]
            }
            if {[regexp {\n\s*name\s*=\s*"([^"]*)"} $rest -> name] && $name eq $corner} {
                lappend found $rest
            }
        }
        if {[llength $found] != 1} {
            error "acc8: [llength $found] corners named $corner in $limits, not one"
        }
        if {![regexp {\n\s*params\s*=\s*\{[^\}\n]*\mperiod_ns\s*=\s*([^,\}\s]+)} [lindex $found 0] -> value]} {
            error "acc8: corner $corner has no period_ns in $limits"
        }
        set p [number $value "period_ns of $corner"]
        if {$p <= 0} { error "acc8: period_ns of $corner is $p" }
        return $p
    }

    # ---- Mapped netlist ----

    # Read the netlist that synth.tcl writes (Yosys, -noattr -noexpr): a
    # dict of module, cells (a list of {INSTANCE CELL {PIN NET ...}}),
    # aliases (a list of {NET NET} from assign statements) and outputs (the
    # output ports' bits).  A statement
    # of another form, or an assign of a constant, stops the reader.
    proc read_netlist {path} {
        if {![file isfile $path]} { error "acc8: no netlist $path" }
        set f [open $path r]
        set text [read $f]
        close $f
        # Drop the comments
        regsub -all {/\*.*?\*/} $text {} text
        regsub -all {//[^\n]*} $text {} text
        set name {}
        set cells {}
        set aliases {}
        set outputs {}
        set ended 0
        set net {[A-Za-z_\\][A-Za-z0-9_$\\.]*(?:\s*\[[0-9]+\])?}
        foreach statement [split $text \;] {
            set s [string trim [regsub -all {\s+} $statement { }]]
            if {$s eq ""} { continue }
            if {$ended} { error "acc8: $path: text after endmodule: '$s'" }
            if {[regexp {^module (\S+) ?\(} $s -> m]} {
                if {$name ne ""} { error "acc8: $path: a second module $m" }
                set name $m
                continue
            }
            if {$name eq ""} { error "acc8: $path: '$s' before any module" }
            if {[regexp {^endmodule ?(.*)$} $s -> rest]} {
                set ended 1
                set s [string trim $rest]
                if {$s eq ""} { continue }
                error "acc8: $path: text after endmodule: '$s'"
            }
            if {[regexp {^(input|output|wire)(?: \[([0-9]+):([0-9]+)\])? ([A-Za-z_][A-Za-z0-9_]*)$} $s -> kind high low port]} {
                # Note each output bit
                if {$kind eq "output"} {
                    if {$high eq ""} {
                        lappend outputs $port
                    } else {
                        for {set b [expr {min($high, $low)}]} {$b <= max($high, $low)} {incr b} {
                            lappend outputs "$port\[$b\]"
                        }
                    }
                }
                continue
            }
            if {[regexp "^assign ($net) = (.+)\$" $s -> lhs rhs]} {
                if {![regexp "^$net\$" $rhs]} {
                    error "acc8: $path: assign of a constant or an expression: '$s'"
                }
                lappend aliases [list [regsub -all { } $lhs {}] [regsub -all { } $rhs {}]]
                continue
            }
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) (\S+) \((.*)\)$} $s -> cell inst body]} {
                set pins {}
                foreach connection [split $body ,] {
                    set c [string trim $connection]
                    if {![regexp "^\\.(\[A-Za-z_\]\[A-Za-z0-9_\]*) ?\\( ?($net) ?\\)\$" $c -> pin n]} {
                        error "acc8: $path: instance $inst: connection '$c' is not .PIN(NET)"
                    }
                    if {[dict exists $pins $pin]} { error "acc8: $path: instance $inst: pin $pin twice" }
                    dict set pins $pin [regsub -all { } $n {}]
                }
                lappend cells [list $inst $cell $pins]
                continue
            }
            error "acc8: $path: a statement this reader does not know: '$s'"
        }
        if {$name eq ""} { error "acc8: $path: no module" }
        if {!$ended} { error "acc8: $path: no endmodule" }
        if {![llength $cells]} { error "acc8: $path: no cells" }
        if {![llength $outputs]} { error "acc8: $path: no outputs" }
        return [dict create module $name cells $cells aliases $aliases outputs $outputs]
    }

    # Stop unless every cell of NETLIST (a read_netlist dict) is in ALLOWED
    proc only_cells {netlist allowed} {
        set other {}
        foreach c [dict get $netlist cells] {
            lassign $c inst cell
            if {$cell ni $allowed} { lappend other "$inst ($cell)" }
        }
        if {[llength $other]} {
            error "acc8: cells outside [join $allowed {, }]: [join $other {, }]"
        }
        return [llength [dict get $netlist cells]]
    }

    # Cells by type: a dict of CELL COUNT
    proc census {netlist} {
        set out {}
        foreach c [dict get $netlist cells] { dict incr out [lindex $c 1] }
        return [lsort -stride 2 $out]
    }

    # Find the net's representative among the aliases
    proc root {parents n} {
        while {[dict exists $parents $n] && [dict get $parents $n] ne $n} {
            set n [dict get $parents $n]
        }
        return $n
    }

    # The input pins on each net: a dict of NET {{INSTANCE CELL PIN} ...},
    # nets joined by assign statements counted as one
    proc loads {netlist lib} {
        set parents {}
        foreach a [dict get $netlist aliases] {
            lassign $a x y
            set rx [root $parents $x]
            set ry [root $parents $y]
            if {$rx ne $ry} { dict set parents $rx $ry }
        }
        set out {}
        foreach c [dict get $netlist cells] {
            lassign $c inst cell pins
            set group [libread::cell $lib $cell]
            dict for {pin n} $pins {
                set p [libread::groups $group pin $pin]
                if {[llength $p] != 1} { error "acc8: $cell has no pin $pin in the Liberty" }
                if {[libread::attr [lindex $p 0] direction] eq "input"} {
                    dict lappend out [root $parents $n] [list $inst $cell $pin]
                }
            }
        }
        return [list $parents $out]
    }

    # ---- OpenSTA worst path ----

    # Read one path of report_checks -fields {slew cap input_pins}: a dict
    # of startpoint, endpoint, launch (input external delay), points (each
    # a dict of cap slew delay time edge name cell pin kind, kind one of
    # in, out, pin), arrival, capture (output external delay, positive),
    # required and slack.  A missing section or a line of the path that
    # does not parse stops the reader.
    proc parse_path {text} {
        set lines [split $text \n]
        set n [llength $lines]
        set i 0
        # Find the start and end points
        set start ""
        set end ""
        for {} {$i < $n} {incr i} {
            set line [lindex $lines $i]
            if {[regexp {^No paths found} $line]} { error "acc8: OpenSTA found no path" }
            if {[regexp {^Startpoint: (\S+) } $line -> start]} { break }
        }
        if {$start eq ""} { error "acc8: the report has no Startpoint line" }
        incr i
        if {![regexp {^Endpoint: (\S+) } [lindex $lines $i] -> end]} {
            error "acc8: the report has no Endpoint line after its Startpoint"
        }
        # Take the columns' right ends from the header
        set columns {}
        for {} {$i < $n} {incr i} {
            set line [lindex $lines $i]
            if {[regexp {^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$} $line]} { break }
        }
        if {$i >= $n} { error "acc8: the report has no Cap Slew Delay Time header" }
        foreach word {Cap Slew Delay Time} {
            lappend columns [expr {[string first $word $line] + [string length $word]}]
        }
        incr i
        if {![regexp {^-+$} [lindex $lines $i]]} { error "acc8: no rule under the header" }
        incr i
        # Read the arrival section, a point a line
        set points {}
        set launch ""
        set arrival ""
        for {} {$i < $n} {incr i} {
            set line [lindex $lines $i]
            if {[regexp {^\s*(\S+)\s+data arrival time$} $line -> t]} {
                set arrival [number $t "data arrival time"]
                incr i
                break
            }
            set p [point $line $columns]
            switch -- [dict get $p kind] {
                clock - network { }
                launch { set launch [dict get $p delay] }
                default { lappend points $p }
            }
        }
        if {$arrival eq ""} { error "acc8: the report has no data arrival time" }
        if {$launch eq ""} { error "acc8: the path has no input external delay" }
        if {[llength $points] < 3} { error "acc8: the path has [llength $points] points" }
        # Read the required section up to its required time
        set capture ""
        set required ""
        for {} {$i < $n} {incr i} {
            set line [lindex $lines $i]
            if {[string trim $line] eq ""} { continue }
            if {[regexp {^\s*(\S+)\s+data required time$} $line -> t]} {
                set required [number $t "data required time"]
                incr i
                break
            }
            set p [point $line $columns]
            switch -- [dict get $p kind] {
                clock - network - pessimism { }
                capture { set capture [expr {-[dict get $p delay]}] }
                default { error "acc8: a pin in the required section: '$line'" }
            }
        }
        if {$required eq ""} { error "acc8: the report has no data required time" }
        if {$capture eq ""} { error "acc8: the required section has no output external delay" }
        # Read the slack
        set slack ""
        for {} {$i < $n} {incr i} {
            if {[regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)$} [lindex $lines $i] -> t]} {
                set slack [number $t slack]
                break
            }
        }
        if {$slack eq ""} { error "acc8: the report has no slack line" }
        if {[dict get [lindex $points 0] kind] ne "in" || [dict get [lindex $points 0] name] ne $start} {
            error "acc8: the path does not begin at its startpoint $start"
        }
        if {[dict get [lindex $points end] kind] ne "out" || [dict get [lindex $points end] name] ne $end} {
            error "acc8: the path does not end at its endpoint $end"
        }
        return [dict create startpoint $start endpoint $end launch $launch points $points \
            arrival $arrival capture $capture required $required slack $slack]
    }

    # Read one line of a path's table by the header's columns
    proc point {line columns} {
        lassign $columns c1 c2 c3 c4
        if {[string length $line] < $c4 + 4} { error "acc8: a short line in the path: '$line'" }
        set fields {}
        set from 0
        foreach to $columns what {cap slew delay time} {
            set t [string trim [string range $line $from [expr {$to - 1}]]]
            dict set fields $what [expr {$t eq "" ? "" : [number $t "$what in '$line'"]}]
            set from $to
        }
        if {![regexp {^ ([v^ ]) (\S.*)$} [string range $line $c4 end] -> edge description]} {
            error "acc8: no edge and description in '$line'"
        }
        set edge [dict get {v fall ^ rise { } {}} $edge]
        set p [dict merge $fields [dict create edge $edge name "" cell "" pin "" kind ""]]
        if {[regexp {^clock \S+ \((rise|fall) edge\)$} $description]} {
            dict set p kind clock
        } elseif {$description eq "clock network delay (ideal)"} {
            dict set p kind network
        } elseif {$description eq "clock reconvergence pessimism"} {
            dict set p kind pessimism
        } elseif {$description eq "input external delay"} {
            dict set p kind launch
        } elseif {$description eq "output external delay"} {
            dict set p kind capture
        } elseif {[regexp {^(\S+) \((in|out)\)$} $description -> name kind]} {
            dict set p name $name
            dict set p kind $kind
        } elseif {[regexp {^(\S+)/([A-Za-z0-9_]+) \(([A-Za-z0-9_]+)\)$} $description -> inst pin cell]} {
            dict set p name $inst
            dict set p pin $pin
            dict set p cell $cell
            dict set p kind pin
        } else {
            error "acc8: a point this reader does not know: '$line'"
        }
        # A point of the path has an edge, a slew and a time
        if {[dict get $p kind] in {in out pin}} {
            foreach what {edge slew delay time} {
                if {[dict get $p $what] eq ""} { error "acc8: no $what in '$line'" }
            }
        }
        return $p
    }

    # Group a path's points into stages: a dict each of inst cell from
    # from_edge from_slew wire to to_edge slew cap delay time
    proc stages {path} {
        set points [dict get $path points]
        set out {}
        for {set k 1} {$k < [llength $points] - 1} {incr k 2} {
            set a [lindex $points $k]
            set b [lindex $points [expr {$k + 1}]]
            if {[dict get $a kind] ne "pin" || [dict get $b kind] ne "pin" \
                    || [dict get $a name] ne [dict get $b name] || [dict get $b cap] eq ""} {
                error "acc8: points [expr {$k + 1}] and [expr {$k + 2}] of the path are not one cell's input and output"
            }
            lappend out [dict create inst [dict get $a name] cell [dict get $a cell] \
                from [dict get $a pin] from_edge [dict get $a edge] from_slew [dict get $a slew] \
                wire [dict get $a delay] to [dict get $b pin] to_edge [dict get $b edge] \
                slew [dict get $b slew] cap [dict get $b cap] delay [dict get $b delay] \
                time [dict get $b time]]
        }
        if {[llength $points] % 2 != 0} {
            error "acc8: the path's cell pins do not pair up"
        }
        return $out
    }

    # ---- Worst arrival per output ----

    # Read the lines sta.tcl prints between "worst arrival per output" and
    # "end of worst arrivals": a list of {PORT TIME START}
    proc parse_arrivals {text} {
        set lines [split $text \n]
        set from [lsearch -exact $lines "worst arrival per output"]
        set to [lsearch -exact $lines "end of worst arrivals"]
        if {$from < 0 || $to < $from} { error "acc8: the report has no worst arrival section" }
        set out {}
        set seen {}
        foreach line [lrange $lines [expr {$from + 1}] [expr {$to - 1}]] {
            if {![regexp {^arrival (\S+) (\S+) from (\S+)$} $line -> port t start]} {
                error "acc8: a line of the worst arrivals that does not parse: '$line'"
            }
            if {[dict exists $seen $port]} { error "acc8: output $port twice in the worst arrivals" }
            dict set seen $port 1
            lappend out [list $port [number $t "arrival of $port"] $start]
        }
        if {![llength $out]} { error "acc8: the worst arrival section is empty" }
        return $out
    }

    # The latest of {PORT TIME START} entries; of equal times, the port first
    # in dictionary order
    proc worst {arrivals} {
        if {![llength $arrivals]} { error "acc8: no arrivals to pick from" }
        set best {}
        foreach a $arrivals {
            if {$best eq "" || [lindex $a 1] > [lindex $best 1]
                    || ([lindex $a 1] == [lindex $best 1]
                        && [lindex [lsort -dictionary [list [lindex $a 0] [lindex $best 0]]] 0] eq [lindex $a 0])} {
                set best $a
            }
        }
        return $best
    }

    # ---- Hand check against the Liberty ----

    # Bilinear interpolation of a table at (X, Y), index_1 and index_2, as a
    # table_lookup library is read; outside the index the end intervals
    # extend the table
    proc lookup {lib table x y} {
        set ix [libread::index $lib $table 1]
        set iy [libread::index $lib $table 2]
        set rows [libread::rows $lib $table]
        if {[llength $ix] < 2 || [llength $iy] < 2} { error "acc8: a table with fewer than two points an index" }
        set a [bracket $ix $x]
        set b [bracket $iy $y]
        set x0 [lindex $ix $a]
        set x1 [lindex $ix $a+1]
        set y0 [lindex $iy $b]
        set y1 [lindex $iy $b+1]
        set tx [expr {($x - $x0) / double($x1 - $x0)}]
        set ty [expr {($y - $y0) / double($y1 - $y0)}]
        set v00 [lindex $rows $a $b]
        set v01 [lindex $rows $a $b+1]
        set v10 [lindex $rows $a+1 $b]
        set v11 [lindex $rows $a+1 $b+1]
        return [expr {(1 - $tx) * (1 - $ty) * $v00 + (1 - $tx) * $ty * $v01 \
            + $tx * (1 - $ty) * $v10 + $tx * $ty * $v11}]
    }

    # The interval of an ascending index that holds V, or its end interval
    proc bracket {index v} {
        set last [expr {[llength $index] - 2}]
        for {set k 0} {$k < $last} {incr k} {
            if {$v <= [lindex $index $k+1]} { return $k }
        }
        return $last
    }

    # The timing group of CELL from FROM to TO for an input edge and an
    # output edge: the unateness follows from the two edges
    proc arc {lib cell from to from_edge to_edge} {
        set sense [expr {$from_edge eq $to_edge ? "positive_unate" : "negative_unate"}]
        set found {}
        foreach t [libread::timings $lib $cell] {
            if {[dict get $t related_pin] eq $from && [dict get $t pin] eq $to
                    && [dict get $t timing_sense] eq $sense} {
                lappend found $t
            }
        }
        if {[llength $found] != 1} {
            error "acc8: $cell has [llength $found] $sense arcs from $from to $to, not one"
        }
        set t [lindex $found 0]
        # Read the tables only with slew first and load second
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            if {![dict exists $t tables $kind]} { error "acc8: $cell $from to $to has no $kind" }
            set template [lindex [dict get [dict get $t tables $kind] args] 0]
            set g [dict get $lib templates $template]
            if {[libread::attr $g variable_1] ne "input_net_transition"
                    || [libread::attr $g variable_2] ne "total_output_net_capacitance"} {
                error "acc8: template $template is not input_net_transition by total_output_net_capacitance"
            }
        }
        return $t
    }

    # A pin's capacitance for a net's edge, pF
    proc pin_cap {lib cell pin edge} {
        set p [lindex [libread::groups [libread::cell $lib $cell] pin $pin] 0]
        set name [expr {$edge eq "rise" ? "rise_capacitance" : "fall_capacitance"}]
        if {[libread::attr $p $name] eq ""} { set name capacitance }
        return [libread::attr_number $lib $p $name]
    }

    # Check PATH (parse_path) stage by stage against LIBERTY (a file) and
    # NETLIST (read_netlist), with PORT_LOAD fF on every output: each
    # stage's load is its net's pins, each delay the table's value at the
    # reported input slew and that load, each output slew at least the
    # table's value, no wire delay, and the stages sum to the arrival.
    # OpenSTA keeps the worst slew over all of a pin's arcs, so the
    # path's own arc may give a faster edge than the one it reports.
    # Returns a dict of rows (one a stage: inst cell arc edge slew cap load
    # delay table out_slew table_slew time) and problems (empty when the path
    # passes).  Limits: the report prints 0.1 ns and 0.1 fF, so a load may
    # differ by 0.05 fF, a stage's delay and slew by 0.5 % of the table's
    # value plus 0.1 ns, and the sum by 0.05 ns a printed figure.
    proc hand_check {liberty path netlist port_load} {
        set lib [libread::read $liberty]
        lassign [loads $netlist $lib] parents pins
        # Find each stage's output net
        set driven {}
        foreach c [dict get $netlist cells] {
            lassign $c inst cell connections
            dict set driven $inst $connections
        }
        set outputs {}
        foreach o [dict get $netlist outputs] { lappend outputs [root $parents $o] }
        set rows {}
        set problems {}
        set sum [dict get $path launch]
        set printed 2
        set in_slew [dict get [lindex [dict get $path points] 0] slew]
        foreach s [stages $path] {
            dict with s {}
            incr printed
            if {$wire != 0} { lappend problems "$inst/$from: a wire delay of $wire ns with no wires" }
            if {$from_slew != $in_slew} {
                lappend problems "$inst/$from: slew $from_slew ns, its driver gave $in_slew ns"
            }
            if {![dict exists $driven $inst] || ![dict exists [dict get $driven $inst] $to]} {
                lappend problems "$inst/$to: not in the netlist"
                continue
            }
            set net [root $parents [dict get [dict get $driven $inst] $to]]
            # Sum the load: the net's input pins, and the port's load
            set load 0.0
            if {[dict exists $pins $net]} {
                foreach q [dict get $pins $net] {
                    lassign $q i c p
                    set load [expr {$load + 1000.0 * [pin_cap $lib $c $p $to_edge]}]
                }
            }
            foreach o $outputs { if {$o eq $net} { set load [expr {$load + $port_load}] } }
            if {abs($load - $cap) > 0.05 + 1e-9} {
                lappend problems "$inst/$to: load $cap fF reported, [format %.3f $load] fF on its net"
            }
            set t [arc $lib $cell $from $to $from_edge $to_edge]
            set dkind [expr {$to_edge eq "rise" ? "cell_rise" : "cell_fall"}]
            set skind [expr {$to_edge eq "rise" ? "rise_transition" : "fall_transition"}]
            set d [lookup $lib [dict get $t tables $dkind] $from_slew [expr {$load / 1000.0}]]
            set o [lookup $lib [dict get $t tables $skind] $from_slew [expr {$load / 1000.0}]]
            if {abs($delay - $d) > 0.005 * abs($d) + 0.1} {
                lappend problems "$inst $from to $to: delay $delay ns reported, [format %.1f $d] ns from $dkind"
            }
            if {$slew < $o - 0.005 * abs($o) - 0.1} {
                lappend problems "$inst $from to $to: slew $slew ns reported, [format %.1f $o] ns from $skind"
            }
            lappend rows [dict create inst $inst cell $cell arc "$from $from_edge, $to $to_edge" \
                edge $to_edge slew $from_slew cap $cap load $load delay $delay table $d \
                out_slew $slew table_slew $o time $time]
            set sum [expr {$sum + $delay}]
            set in_slew $slew
        }
        set last [lindex [dict get $path points] end]
        if {[dict get $last delay] != 0} { lappend problems "[dict get $last name]: a wire delay with no wires" }
        if {abs($sum - [dict get $path arrival]) > 0.05 * $printed + 1e-9} {
            lappend problems "the stages sum to [format %.1f $sum] ns, the arrival is [dict get $path arrival] ns"
        }
        return [dict create rows $rows problems $problems sum $sum]
    }
}
