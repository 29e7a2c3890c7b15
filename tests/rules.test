# Rule table tests

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]
source [agtest::path rules sky130.tcl]
source [agtest::path tests lib rulecheck.tcl]

# Compare part 1 of the rule table with the kit's own decks: the KLayout
# deck first, Magic's tech file where the deck states no number
# (tests/lib/rulecheck.tcl); then the comparison itself on copies of the
# decks with one value changed, on a missing deck and on a garbled deck

proc deck {} {
    file join [agtest::pdk_root] sky130A libs.tech klayout drc sky130A_mr.drc
}
proc tech {} {
    file join [agtest::pdk_root] sky130A libs.tech magic sky130A.tech
}

# Copy SRC to a new temporary file, applying `regsub -all RE LINE SUB` to
# each line that holds MARKER; the copy must differ from SRC.
proc edited_copy {src marker re sub} {
    agtest::need_file $src "the kit's file"
    set f [open $src r]
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f
    set out {}
    set changed 0
    foreach line [split $text \n] {
        if {[string first $marker $line] >= 0} {
            incr changed [regsub -all $re $line $sub line]
        }
        lappend out $line
    }
    if {!$changed} { error "edited_copy: nothing in $src matched '$marker' / '$re'" }
    set dst [file join [agtest::tmpdir copy] [file tail $src]]
    set f [open $dst w]
    fconfigure $f -encoding utf-8
    puts -nonewline $f [join $out \n]
    close $f
    return $dst
}

proc mismatches {res} {
    set out {}
    foreach m [dict get $res mismatch] { lappend out [lindex $m 0] }
    return [lsort -unique $out]
}

# --- the table against the kit ----------------------------------------------

test rules-1.1 {part 1 of the table equals the KLayout deck, else Magic} -body {
    set res [rulecheck::compare rules::R [deck] [tech]]
    puts "  compared with the KLayout deck ([llength [dict get $res deck]]): [dict get $res deck]"
    puts "  compared with Magic ([llength [dict get $res magic]]): [dict get $res magic]"
    puts "  stated by neither ([llength [dict get $res neither]]): [dict get $res neither]"
    foreach p [dict get $res proxy] {
        lassign $p name key mv tv
        set mv [lmap v $mv {format %g $v}]
        puts "    $name = $tv: Magic checks it between device types as [join $mv {, }]"
    }
    foreach m [dict get $res mismatch] {
        lassign $m name tv src v text
        puts "  MISMATCH $name: table $tv, $src [format %g $v] ($text)"
    }
    llength [dict get $res mismatch]
} -result 0

test rules-1.2 {every part 1 rule is accounted for exactly once} -body {
    set res [rulecheck::compare rules::R [deck] [tech]]
    set all [concat [dict get $res deck] [dict get $res magic] [dict get $res neither]]
    list [expr {[llength $all] == [llength [lsort -unique $all]]}] \
        [expr {[lsort $all] eq [lsort [rulecheck::part1 rules::R]]}] \
        [expr {[llength $all] > 40}]
} -result {1 1 1}

test rules-1.3 {the table's magic.* numbers equal Magic's device-type spacings} -body {
    rulecheck::compare_proxies rules::R [tech]
} -result {}

test rules-1.4 {Magic's numbers come out in um (nwell.1 0.84, li.6 0.0561 um2)} -body {
    set M [rulecheck::magic_values [tech]]
    list [format %.4f [lindex [dict get $M nwell.1] 0 0]] \
        [format %.4f [lindex [dict get $M li.6] 0 0]] \
        [format %.3f [lindex [dict get $M poly.7] 0 0]]
} -result {0.8400 0.0561 0.250}

test rules-1.5 {nsd.1 (width) pairs with the deck's nsdm.2, nsd.2 (spacing) with nsdm.1} -body {
    set D [rulecheck::deck_values [deck]]
    list [string match *width* [lindex [dict get $D nsdm.2] 0 1]] \
        [string match *spacing* [lindex [dict get $D nsdm.1] 0 1]] \
        [lsearch -inline [dict get [rulecheck::compare rules::R [deck] [tech]] deck] nsd.1]
} -result {1 1 nsd.1}

# --- the comparison code on broken inputs ------------------------------------

test rules-2.1 {a deck with poly.1a 0.005 um wider is a mismatch on poly.1a} -body {
    set d [edited_copy [deck] {"poly.1a : } {0\.15(?![0-9])} 0.155]
    mismatches [rulecheck::compare rules::R $d [tech]]
} -result poly.1a

test rules-2.2 {a deck with its nsdm width 0.005 um narrower is a mismatch on nsd.1 only} -body {
    set d [edited_copy [deck] {"nsdm.2 : } {0\.38(?![0-9])} 0.375]
    mismatches [rulecheck::compare rules::R $d [tech]]
} -result nsd.1

test rules-2.3 {a Magic tech with poly.7 0.005 um longer is a mismatch on poly.7} -body {
    set t [edited_copy [tech] {(poly.7)} {\m250\M} 255]
    mismatches [rulecheck::compare rules::R [deck] $t]
} -result poly.7

test rules-2.4 {a table 0.005 um off the kit is a mismatch} -body {
    array set T [array get rules::R]
    set T(licon.11) 0.06
    set T(li.1) 0.165
    mismatches [rulecheck::compare T [deck] [tech]]
} -result {li.1 licon.11}

test rules-2.5 {a missing deck fails} -body {
    rulecheck::compare rules::R [file join [agtest::tmpdir] no_such.drc] [tech]
} -returnCodes error -match glob -result {*KLayout deck*does not exist*}

test rules-2.6 {a missing Magic tech file fails} -body {
    rulecheck::compare rules::R [deck] [file join [agtest::tmpdir] no_such.tech]
} -returnCodes error -match glob -result {*Magic tech file*does not exist*}

test rules-2.7 {a garbled deck (tests/cases/deck_garbled.drc) fails} -body {
    rulecheck::compare rules::R [agtest::path tests cases deck_garbled.drc] [tech]
} -returnCodes error -match glob -result {*poly.1a*has no number*}

test rules-2.8 {the kit's deck with poly.2's number cut off fails} -body {
    set d [edited_copy [deck] {"poly.2 : } { : 0\.21um"} {"}]
    rulecheck::compare rules::R $d [tech]
} -returnCodes error -match glob -result {*poly.2*has no number*}

test rules-2.9 {the kit's deck with poly.2's value field emptied fails} -body {
    set d [edited_copy [deck] {"poly.2 : } {0\.21um"} {um"}]
    rulecheck::compare rules::R $d [tech]
} -returnCodes error -match glob -result {*poly.2*has no number*}

test rules-2.10 {a deck whose nsdm.2 no longer means a width fails} -body {
    set d [edited_copy [deck] {"nsdm.2 : } {nsdm width} {nsdm spacing}]
    rulecheck::compare rules::R $d [tech]
} -returnCodes error -match glob -result {*nsdm.2 no longer states nsd.1*}

test rules-2.11 {an empty deck fails} -body {
    set d [file join [agtest::tmpdir] empty.drc]
    close [open $d w]
    rulecheck::compare rules::R $d [tech]
} -returnCodes error -match glob -result {*states no rule messages*}

test rules-2.12 {a Magic tech with no DRC scale fails} -body {
    set t [edited_copy [tech] { scalefactor 10 } {^ scalefactor 10 $} { scale 10}]
    rulecheck::compare rules::R [deck] $t
} -returnCodes error -match glob -result {*drc section states no scalefactor*}

test rules-2.13 {a Magic tech with a rule's number garbled fails} -body {
    set t [edited_copy [tech] {(poly.1a)} {\m150\M} 1x0]
    rulecheck::compare rules::R [deck] $t
} -returnCodes error -match glob -result {*no number for (poly.1a)*}

agtest::finish
