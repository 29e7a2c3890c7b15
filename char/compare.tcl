# Family comparison

# Reads two families' Liberty files and scale runs, a corner at a time, and
# prints each cell of the first family beside its counterpart (char/cells.tcl)
# as a Markdown table, each cell at its own family's FO4 point:
#
#   load            fanout x the capacitance of the family's reference
#                   inverter's input A, from its Liberty
#   input edge      the scale run's FO4 transition in the input's direction
#   delay           the slowest arc's, rise and fall apart, bilinear in the
#                   tables; the output transition comes from the same arc
#   capacitance     the greatest input's
#   energy          rise_power plus fall_power of the costliest arc
#   leakage         cell_leakage_power, the mean of the input states
#
# The ratios are second over first.

source [file join [file dirname [file normalize [info script]]] deck.tcl]
source [file join [file dirname [file normalize [info script]]] libread.tcl]

namespace eval compare {
    # Figures of each cell: key, then heading and the factor from the
    # Liberty's units (energies in pJ, leakage in nW) to the heading's
    variable columns {
        area            {{area um²}           1}
        cell_rise       {{FO4 rise ns}        1}
        cell_fall       {{FO4 fall ns}        1}
        rise_transition {{rise transition ns} 1}
        fall_transition {{fall transition ns} 1}
        capacitance     {{input pF}           1}
        energy          {{energy fJ}          1000}
        leakage         {{leakage pW}         1000}
    }
    # Units the figures are read in; a library in others is refused
    variable units {time_unit 1ns leakage_power_unit 1nW voltage_unit 1V}

    proc fail {message} { return -code error -errorcode COMPARE "compare: $message" }

    # A decimal number of a scale file, positive and finite
    proc positive {scale key path} {
        if {![dict exists $scale $key]} { fail "$path has no $key" }
        set v [dict get $scale $key]
        if {![deck::finite $v] || $v <= 0} { fail "$path: $key is '$v', not a positive number" }
        return $v
    }

    # One family at one corner: its Liberty and scale file, checked against
    # each other; a dict of family, corner, lib, scale, path and fo4 (the
    # load and the input edges of its FO4 point)
    proc side {libfile scalefile} {
        variable units
        if {[catch {libread::read $libfile} lib]} { fail $lib }
        set name [libread::name $lib]
        if {![regexp {^([a-z]+)_(.+)$} $name -> family corner]
                || [catch {cells::family_get $family reference} inv]} {
            fail "$libfile: library '$name' is no FAMILY_CORNER of char/cells.tcl"
        }
        foreach {key want} $units {
            if {[libread::attr $lib $key] ne $want} {
                fail "$libfile: $key is '[libread::attr $lib $key]', not $want"
            }
        }
        set load_unit [lindex [libread::complex $lib capacitive_load_unit] 0]
        if {[string tolower [join $load_unit]] ne "1 pf"} {
            fail "$libfile: capacitive_load_unit is ([join $load_unit {, }]), not (1, pf)"
        }
        if {[libread::attr $lib default_operating_conditions] ne $corner} {
            fail "$libfile: library '$name' runs at '[libread::attr $lib default_operating_conditions]', not $corner"
        }
        if {[catch {deck::read_scale $scalefile} scale]} { fail $scale }
        foreach {key want} [list reference $inv corner $corner] {
            if {![dict exists $scale $key] || [dict get $scale $key] ne $want} {
                set got [expr {[dict exists $scale $key] ? "'[dict get $scale $key]'" : "none"}]
                fail "$scalefile: $key is $got; $libfile takes $want"
            }
        }
        # The tables' slew index must be this scale run's
        set slews [deck::slews [positive $scale fo4_ns $scalefile]]
        set template [dict get $lib templates]
        if {![dict exists $template delay_template]} { fail "$libfile has no delay_template" }
        set index [libread::index $lib [dict get $template delay_template] 1]
        if {[llength $index] != [llength $slews]} {
            fail "$libfile: slew index {$index} is not the scale run's {$slews} ($scalefile)"
        }
        foreach a $index b $slews {
            if {$a != $b} { fail "$libfile: slew index {$index} is not the scale run's {$slews} ($scalefile)" }
        }
        set capacitance [pin_number $lib $inv A capacitance]
        set fo4 [dict create load [expr {$deck::fanout * $capacitance}] \
            rise [positive $scale rise_slew_ns $scalefile] fall [positive $scale fall_slew_ns $scalefile] \
            fo4_ns [dict get $scale fo4_ns]]
        return [dict create family $family corner $corner lib $lib path $libfile scale $scalefile fo4 $fo4]
    }

    # A number attribute of one pin of a cell
    proc pin_number {lib cell pin attribute} {
        set group [pin $lib $cell $pin]
        if {[catch {libread::attr_number $lib $group $attribute} x]} { fail $x }
        return $x
    }

    proc cell {lib name} {
        if {[catch {libread::cell $lib $name} group]} { fail $group }
        return $group
    }

    proc pin {lib cell name} {
        set groups [libread::groups [cell $lib $cell] pin $name]
        if {[llength $groups] != 1} {
            fail "[dict get $lib file]: cell $cell has [llength $groups] pins $name, not one"
        }
        return [lindex $groups 0]
    }

    # A table's value at slew S and load C, bilinear between the index
    # points around them; a point outside the index fails
    proc bilinear {lib table s c what} {
        if {[catch {
            set xs [libread::index $lib $table 1]
            set ys [libread::index $lib $table 2]
            set rows [libread::rows $lib $table]
        } message]} { fail $message }
        foreach v [list $s $c] axis [list $xs $ys] name {i j} label {slew load} {
            if {[llength $axis] < 2} { fail "[dict get $lib file]: $what has fewer than two $label points" }
            if {$v < [lindex $axis 0] || $v > [lindex $axis end]} {
                fail "[dict get $lib file]: $what: $label $v lies outside its index, [lindex $axis 0] to [lindex $axis end]"
            }
            set k 0
            while {$k < [llength $axis] - 2 && $v > [lindex $axis [expr {$k + 1}]]} { incr k }
            set $name $k
        }
        set x0 [lindex $xs $i]; set x1 [lindex $xs [expr {$i + 1}]]
        set y0 [lindex $ys $j]; set y1 [lindex $ys [expr {$j + 1}]]
        set u [expr {($s - $x0) / ($x1 - $x0)}]
        set w [expr {($c - $y0) / ($y1 - $y0)}]
        set v00 [lindex $rows $i $j]
        set v01 [lindex $rows $i [expr {$j + 1}]]
        set v10 [lindex $rows [expr {$i + 1}] $j]
        set v11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
        expr {(1 - $u) * (1 - $w) * $v00 + (1 - $u) * $w * $v01 + $u * (1 - $w) * $v10 + $u * $w * $v11}
    }

    # The input edge that makes an output EDGE on an arc of SENSE
    proc input_edge {sense edge what} {
        switch -- $sense {
            positive_unate { return $edge }
            negative_unate { return [expr {$edge eq "rise" ? "fall" : "rise"}] }
            default { fail "$what: timing_sense '$sense' is neither positive_unate nor negative_unate" }
        }
    }

    # One table of a group at the FO4 point for an output EDGE
    proc at_fo4 {side group type sense edge what} {
        set lib [dict get $side lib]
        set tables {}
        foreach g [dict get $group groups] {
            if {[dict get $g type] eq $type} { lappend tables $g }
        }
        if {[llength $tables] != 1} { fail "[dict get $lib file]: $what has [llength $tables] $type tables, not one" }
        set slew [dict get $side fo4 [input_edge $sense $edge $what]]
        bilinear $lib [lindex $tables 0] $slew [dict get $side fo4 load] "$what $type"
    }

    # Figures of CELL at its family's FO4 point, in the Liberty's units
    proc figures {side cell} {
        set lib [dict get $side lib]
        set file [dict get $lib file]
        set group [cell $lib $cell]
        set out [dict create]
        foreach {key attribute} {area area leakage cell_leakage_power} {
            if {[catch {libread::attr_number $lib $group $attribute} x]} { fail $x }
            dict set out $key $x
        }
        # Take the greatest input capacitance
        set greatest ""
        foreach p [cells::get $cell inputs] {
            set x [pin_number $lib $cell $p capacitance]
            if {$greatest eq "" || $x > $greatest} { set greatest $x }
        }
        dict set out capacitance $greatest
        # Take each edge's slowest arc, its transition with it
        set senses [dict create]
        foreach o [cells::get $cell outputs] {
            foreach t [libread::groups [pin $lib $cell $o] timing] {
                set key [list [libread::attr $t related_pin] [libread::attr $t when]]
                set what "$cell arc [lindex $key 0] to $o[expr {[lindex $key 1] ne {} ? " when [lindex $key 1]" : {}}]"
                set sense [libread::attr $t timing_sense]
                dict set senses $key $sense
                foreach edge {rise fall} {
                    set delay [at_fo4 $side $t cell_$edge $sense $edge $what]
                    if {![dict exists $out cell_$edge] || $delay > [dict get $out cell_$edge]} {
                        dict set out cell_$edge $delay
                        dict set out ${edge}_transition [at_fo4 $side $t ${edge}_transition $sense $edge $what]
                    }
                }
            }
            # Take the costliest arc's energy, each edge at its own input edge
            foreach g [libread::groups [pin $lib $cell $o] internal_power] {
                set key [list [libread::attr $g related_pin] [libread::attr $g when]]
                set what "$cell internal_power [lindex $key 0] to $o[expr {[lindex $key 1] ne {} ? " when [lindex $key 1]" : {}}]"
                if {![dict exists $senses $key]} { fail "$file: $what has no timing arc of its pin and when" }
                set sense [dict get $senses $key]
                set energy [expr {[at_fo4 $side $g rise_power $sense rise $what]
                                  + [at_fo4 $side $g fall_power $sense fall $what]}]
                if {![dict exists $out energy] || $energy > [dict get $out energy]} { dict set out energy $energy }
            }
        }
        # Every input must drive the output
        foreach p [cells::get $cell inputs] {
            if {![llength [lsearch -all -index 0 [dict keys $senses] $p]]} {
                fail "$file: cell $cell has no timing arc from pin $p"
            }
        }
        foreach key {cell_rise energy} {
            if {![dict exists $out $key]} { fail "$file: cell $cell has no [expr {$key eq "energy" ? "internal_power" : "timing"}] group" }
        }
        return $out
    }

    # A figure to DIGITS significant digits, whole numbers from 1000 up so
    # that no figure takes an exponent
    proc digits {x {digits 4}} {
        if {abs($x) >= 1000} { return [format %.0f $x] }
        return [format %.${digits}g $x]
    }

    proc format_figure {key x} {
        variable columns
        return [digits [expr {$x * [lindex [dict get $columns $key] 1]}]]
    }

    # Short corner name for the table: tt_025C_0v50 -> tt
    proc short {corner} { return [lindex [split $corner _] 0] }

    # Compare the corners: a list of {FIRST.lib FIRST_SCALE SECOND.lib
    # SECOND_SCALE}; return the Markdown text
    proc run {groups} {
        variable columns
        set corners {}
        set pairs {}
        foreach g $groups {
            lassign $g lib1 scale1 lib2 scale2
            set a [side $lib1 $scale1]
            set b [side $lib2 $scale2]
            puts "compare: [dict get $a family] at [dict get $a corner] from $lib1 and $scale1"
            puts "compare: [dict get $b family] at [dict get $b corner] from $lib2 and $scale2"
            if {[dict get $a family] eq [dict get $b family]} {
                fail "$lib1 and $lib2 are both of family [dict get $a family]"
            }
            if {[dict get $a corner] ne [dict get $b corner]} {
                fail "$lib1 is at [dict get $a corner], $lib2 at [dict get $b corner]"
            }
            if {[dict get $a corner] in $corners} { fail "corner [dict get $a corner] comes twice" }
            if {[llength $pairs] && [dict get $a family] ne [dict get [lindex $pairs 0 0] family]} {
                fail "$lib1 is of family [dict get $a family]; the first corner's first is [dict get [lindex $pairs 0 0] family]"
            }
            if {[llength $pairs] && [dict get $b family] ne [dict get [lindex $pairs 0 1] family]} {
                fail "$lib2 is of family [dict get $b family]; the first corner's second is [dict get [lindex $pairs 0 1] family]"
            }
            lappend corners [dict get $a corner]
            lappend pairs [list $a $b]
        }
        if {![llength $pairs]} { fail "no corner to compare" }
        set first [dict get [lindex $pairs 0 0] family]
        set second [dict get [lindex $pairs 0 1] family]
        set ratio "$second/$first"

        set L {}
        lappend L "FO4 point of each family: the load is $deck::fanout inputs A of its reference inverter; the input edge is its scale run's FO4 transition."
        lappend L ""
        lappend L "| family | corner | reference | FO4 ns | load pF | input rise ns | input fall ns |"
        lappend L "|---|---|---|---|---|---|---|"
        foreach pair $pairs {
            foreach s $pair {
                set f [dict get $s fo4]
                lappend L "| [dict get $s family] | [short [dict get $s corner]] |\
`[cells::family_get [dict get $s family] reference]` | [digits [dict get $f fo4_ns]] |\
[digits [dict get $f load]] | [digits [dict get $f rise]] | [digits [dict get $f fall]] |"
            }
        }
        lappend L ""
        set head "| cell | corner |"
        set rule "|---|---|"
        foreach {key spec} $columns {
            append head " [lindex $spec 0] |"
            append rule "---|"
        }
        lappend L $head $rule
        foreach cell [cells::names $first] {
            set other [cells::counterpart $cell]
            foreach pair $pairs {
                lassign $pair a b
                set fa [figures $a $cell]
                set fb [figures $b $other]
                set corner [short [dict get $a corner]]
                foreach name [list $cell $other] f [list $fa $fb] {
                    set row "| `$name` | $corner |"
                    foreach {key spec} $columns { append row " [format_figure $key [dict get $f $key]] |" }
                    lappend L $row
                }
                set row "| $ratio | $corner |"
                foreach {key spec} $columns {
                    set x [dict get $fa $key]
                    if {$x == 0} { fail "$cell at [dict get $a corner]: $key is 0, no ratio" }
                    append row " [digits [expr {[dict get $fb $key] / $x}] 3] |"
                }
                lappend L $row
                puts "compare: $cell beside $other at [dict get $a corner]"
            }
        }
        return [join $L \n]\n
    }

    proc main {args} {
        set usage "usage: tclsh char/compare.tcl ?-out FILE? FIRST.lib FIRST_SCALE SECOND.lib SECOND_SCALE ?...?"
        set out ""
        if {[lindex $args 0] eq "-out"} {
            if {[llength $args] < 2} { fail $usage }
            set args [lassign $args - out]
        }
        if {![llength $args] || [llength $args] % 4} { fail $usage }
        set groups {}
        foreach {a b c d} $args { lappend groups [list $a $b $c $d] }
        set text [run $groups]
        if {$out eq ""} {
            puts -nonewline $text
            return
        }
        # Write beside the target and rename, so a failed run leaves no file
        file mkdir [file dirname $out]
        set f [open $out.part w]
        puts -nonewline $f $text
        close $f
        file rename -force $out.part $out
        puts "compare: wrote $out"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
