# LEF pin access check

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] rules sky130.tcl]

# Read a cell LEF as Magic's `lef write` and the kit's LEF files state it,
# and check that each signal pin's li1 covers a crossing of the kit's li1
# tracks, which the sign-off's lef check does not judge:
#   lefcheck::parse PATH   dict of macros; an error on a garbled file
#   lefcheck::check PATH   list of problems, empty when every pin is on a track
# A macro is a dict: class, site, size {W H}, symmetry, pins (NAME -> dict
# direction, use, shapes {{LAYER rect X0 Y0 X1 Y1} {LAYER polygon X Y ...}
# ...}), obs (shapes).
namespace eval lefcheck {
    # Take the kit's li1 track grid from the rule table
    variable track_x0 [rules::get kit.track_x0]
    variable track_dx [rules::get kit.site]
    variable track_y0 [rules::get kit.track_y0]
    variable track_dy [rules::get kit.track_dy]
    variable eps 1e-6

    # A reader over the LEF's tokens (words, quoted strings and ';').
    variable toks {}
    variable pos 0
    variable file ""

    proc fail {msg} {
        variable file
        error "lefcheck: $file: $msg"
    }
    proc peek {} {
        variable toks
        variable pos
        return [lindex $toks $pos]
    }
    proc at_end {} {
        variable toks
        variable pos
        return [expr {$pos >= [llength $toks]}]
    }
    proc next {what} {
        variable toks
        variable pos
        if {$pos >= [llength $toks]} { fail "file ends in $what (cut short?)" }
        set t [lindex $toks $pos]
        incr pos
        return $t
    }
    # The words of one statement up to its ';' (the ';' is read, not kept).
    proc stmt {what} {
        set out {}
        while 1 {
            set t [next $what]
            if {$t eq ";"} { return $out }
            lappend out $t
        }
    }
    proc num {v what} {
        if {![string is double -strict $v]} { fail "$what: '$v' is not a number" }
        return [expr {double($v)}]
    }
    # END NAME closing a block named NAME.
    proc end_of {name what} {
        set t [next $what]
        if {$t ne $name} { fail "END $t where END $name was due ($what)" }
    }

    # Shapes of a PORT or OBS up to its END: {{LAYER rect X0 Y0 X1 Y1} ...}.
    proc shapes {what} {
        set layer ""
        set out {}
        while 1 {
            set t [peek]
            if {$t eq "END"} { next $what; return $out }
            set body [stmt $what]
            set kw [lindex $body 0]
            set args [lrange $body 1 end]
            if {[lindex $args 0] eq "MASK"} { set args [lrange $args 2 end] }
            switch -- $kw {
                LAYER {
                    if {[llength $args] < 1} { fail "LAYER with no name in $what" }
                    set layer [lindex $args 0]
                }
                RECT {
                    if {$layer eq ""} { fail "RECT before LAYER in $what" }
                    if {[llength $args] != 4} { fail "RECT needs 4 numbers in $what: [join $body]" }
                    set c [lmap v $args {num $v "RECT in $what"}]
                    lassign $c x0 y0 x1 y1
                    if {$x1 <= $x0 || $y1 <= $y0} { fail "empty or reversed RECT in $what: [join $body]" }
                    lappend out [list $layer rect {*}$c]
                }
                POLYGON {
                    if {$layer eq ""} { fail "POLYGON before LAYER in $what" }
                    if {[llength $args] < 6 || [llength $args] % 2} {
                        fail "POLYGON needs 3 or more points in $what: [join $body]"
                    }
                    set c [lmap v $args {num $v "POLYGON in $what"}]
                    lappend out [list $layer polygon {*}$c]
                }
                WIDTH - VIA - CLASS - DESIGNRULEWIDTH - SPACING {}
                "" { fail "empty statement in $what" }
                default { fail "'$kw' in $what" }
            }
        }
    }

    # The macros of a LEF file: a dict NAME -> dict class, site, size {W H},
    # symmetry, pins (NAME -> dict direction, use, shapes), obs (shapes).
    proc parse {path} {
        variable toks
        variable pos
        variable file
        set file $path
        if {![file isfile $path]} { error "lefcheck: LEF '$path' does not exist" }
        set f [open $path r]
        set text [read $f]
        close $f
        regsub -all {#[^\n]*} $text "" text
        set toks [regexp -all -inline {"[^"]*"|;|[^\s;]+} $text]
        set pos 0
        set macros [dict create]
        set ended 0
        while {![at_end]} {
            set t [peek]
            if {$ended} { fail "'$t' after END LIBRARY" }
            switch -- $t {
                MACRO {
                    next MACRO
                    set name [next MACRO]
                    if {$name eq ";"} { fail "MACRO with no name" }
                    dict set macros $name [macro $name]
                }
                END {
                    next END
                    end_of LIBRARY "the library"
                    set ended 1
                }
                UNITS - PROPERTYDEFINITIONS {
                    next $t
                    while {[peek] ne "END"} { stmt $t }
                    next $t
                    end_of $t $t
                }
                default { stmt "a library statement" }
            }
        }
        if {![dict size $macros]} { fail "no MACRO" }
        return $macros
    }

    proc macro {name} {
        set what "MACRO $name"
        set m [dict create class "" site "" size "" symmetry "" pins [dict create] obs {}]
        while 1 {
            set t [peek]
            switch -- $t {
                END {
                    next $what
                    end_of $name $what
                    return $m
                }
                PIN {
                    next $what
                    set pname [next $what]
                    if {$pname eq ";"} { fail "PIN with no name in $what" }
                    if {[dict exists $m pins $pname]} { fail "PIN $pname twice in $what" }
                    dict set m pins $pname [pin $pname $what]
                }
                OBS {
                    next $what
                    dict set m obs [concat [dict get $m obs] [shapes "OBS of $name"]]
                }
                default {
                    set body [stmt $what]
                    set args [lrange $body 1 end]
                    switch -- [lindex $body 0] {
                        CLASS { dict set m class [join $args] }
                        SITE { dict set m site [lindex $args 0] }
                        SYMMETRY { dict set m symmetry $args }
                        SIZE {
                            if {[llength $args] != 3 || [lindex $args 1] ne "BY"} {
                                fail "SIZE must read 'SIZE W BY H' in $what: [join $body]"
                            }
                            dict set m size [list [num [lindex $args 0] SIZE] [num [lindex $args 2] SIZE]]
                        }
                    }
                }
            }
        }
    }

    proc pin {pname mwhat} {
        set what "PIN $pname of $mwhat"
        set p [dict create direction "" use "" shape "" shapes {}]
        while 1 {
            set t [peek]
            switch -- $t {
                END {
                    next $what
                    end_of $pname $what
                    return $p
                }
                PORT {
                    next $what
                    dict set p shapes [concat [dict get $p shapes] [shapes "PORT of $what"]]
                }
                default {
                    set body [stmt $what]
                    switch -- [lindex $body 0] {
                        DIRECTION { dict set p direction [lindex $body 1] }
                        USE { dict set p use [lindex $body 1] }
                        SHAPE { dict set p shape [lindex $body 1] }
                    }
                }
            }
        }
    }

    # Is the point inside (or on the edge of) the shape?
    proc covers {shape x y} {
        variable eps
        set kind [lindex $shape 1]
        set c [lrange $shape 2 end]
        if {$kind eq "rect"} {
            lassign $c x0 y0 x1 y1
            return [expr {$x >= $x0 - $eps && $x <= $x1 + $eps && $y >= $y0 - $eps && $y <= $y1 + $eps}]
        }
        # Polygon: on an edge, or inside by the even-odd rule.
        set n [expr {[llength $c] / 2}]
        set inside 0
        for {set i 0; set j [expr {$n - 1}]} {$i < $n} {set j $i; incr i} {
            set xi [lindex $c [expr {2*$i}]]
            set yi [lindex $c [expr {2*$i+1}]]
            set xj [lindex $c [expr {2*$j}]]
            set yj [lindex $c [expr {2*$j+1}]]
            # On the segment?
            set cross [expr {($xj - $xi) * ($y - $yi) - ($yj - $yi) * ($x - $xi)}]
            if {abs($cross) < $eps &&
                $x >= min($xi, $xj) - $eps && $x <= max($xi, $xj) + $eps &&
                $y >= min($yi, $yj) - $eps && $y <= max($yi, $yj) + $eps} {
                return 1
            }
            if {($yi > $y) != ($yj > $y)} {
                set xc [expr {$xi + ($y - $yi) * ($xj - $xi) / double($yj - $yi)}]
                if {$x < $xc} { set inside [expr {!$inside}] }
            }
        }
        return $inside
    }

    # The track crossings inside a box {x0 y0 x1 y1}.
    proc crossings {x0 y0 x1 y1} {
        variable track_x0
        variable track_dx
        variable track_y0
        variable track_dy
        variable eps
        set out {}
        set kx0 [expr {int(ceil(($x0 - $track_x0) / $track_dx - $eps))}]
        set kx1 [expr {int(floor(($x1 - $track_x0) / $track_dx + $eps))}]
        set ky0 [expr {int(ceil(($y0 - $track_y0) / $track_dy - $eps))}]
        set ky1 [expr {int(floor(($y1 - $track_y0) / $track_dy + $eps))}]
        for {set kx $kx0} {$kx <= $kx1} {incr kx} {
            for {set ky $ky0} {$ky <= $ky1} {incr ky} {
                lappend out [list [expr {$track_x0 + $kx * $track_dx}] [expr {$track_y0 + $ky * $track_dy}]]
            }
        }
        return $out
    }

    proc bbox {shape} {
        set c [lrange $shape 2 end]
        set xs {}
        set ys {}
        foreach {x y} $c { lappend xs $x; lappend ys $y }
        return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                     [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }

    # The track crossings that a pin's li1 shapes cover.
    proc pin_crossings {pinDict} {
        set out {}
        foreach s [dict get $pinDict shapes] {
            if {[lindex $s 0] ne "li1"} { continue }
            foreach p [crossings {*}[bbox $s]] {
                if {[covers $s {*}$p]} { lappend out $p }
            }
        }
        return [lsort -unique $out]
    }

    proc is_signal {pinDict} {
        set use [string toupper [dict get $pinDict use]]
        return [expr {$use ni {POWER GROUND}}]
    }

    # Problems of one macro (a dict as parse returns)
    proc check_macro {name m} {
        set problems {}
        dict for {pname p} [dict get $m pins] {
            if {![is_signal $p]} { continue }
            set li 0
            foreach s [dict get $p shapes] { if {[lindex $s 0] eq "li1"} { incr li } }
            if {!$li} {
                lappend problems "$name: signal pin $pname has no li1 geometry"
            } elseif {![llength [pin_crossings $p]]} {
                lappend problems "$name: signal pin $pname's li1 covers no track crossing"
            }
        }
        return $problems
    }

    # Problems of every macro of a LEF file; an error if it can't be read.
    proc check {path} {
        set problems {}
        dict for {name m} [parse $path] {
            lappend problems {*}[check_macro $name $m]
        }
        return $problems
    }
}
