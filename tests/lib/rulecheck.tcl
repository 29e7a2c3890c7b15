# Rule comparison

# Compare part 1 of the rule table (rules/sky130.tcl) with the
# numbers that the kit's own rule decks state.
#
# Two sources, in this order:
#  1. the kit's KLayout DRC deck, whose output messages read
#     "NAME : DESCRIPTION : VALUEum";
#  2. Magic's technology file for sky130A, whose DRC section states a
#     number and a message "... < %d (NAME)".
# A rule that neither states is listed, not failed.
#
# Everything here is product code: a missing file, or a deck message that
# has the shape of a measured rule but no number, is an error, never a
# silent pass.
#
# Names follow the SkyWater SKY130 periphery rules.  The decks spell some of
# them otherwise and number a few by another scheme; the maps below pair
# them by meaning, and each pairing names a word that the other deck's
# description must hold, so a renumbered deck fails loudly instead of being
# compared with the wrong number.

namespace eval rulecheck {
    # Periphery rule -> {KLayout deck name, word its description must hold}.
    # The deck's own licon.1 says "licon should be rectangle", its licon.3
    # is the width; its licon.4 is "licon on diff spacing to npc", the
    # periphery licon.13; its nsdm.1/psdm.1 are spacings and nsdm.2/psdm.2
    # widths, where the periphery rules have nsd.1 width and nsd.2 spacing;
    # its m1.4 is qualitative and 791_m1.4 holds the enclosure; its ct.1 is
    # qualitative and ct.1_a holds the width.
    variable deck_alias {
        licon.1  {licon.3 width}
        licon.13 {licon.4 npc}
        ct.1     {ct.1_a width}
        m1.4     {791_m1.4 enclosure}
        nsd.1    {nsdm.2 width}
        nsd.2    {nsdm.1 spacing}
        psd.1    {psdm.2 width}
        psd.2    {psdm.1 spacing}
    }

    # Rules the KLayout deck states in words, not numbers: periphery rule ->
    # {phrase of the deck's message, the number it amounts to}.  ct.4 is
    # "Mcon must be enclosed by LI by at least 0.000", the deck's "mcon
    # should covered by li".
    variable deck_words {
        ct.4 {{covered by li} 0.0}
    }

    # Magic encodes the spacing from a gate to an implant edge as a spacing
    # between two device types, so its number is not the rule's (e.g. 0.36
    # between an LVT and a standard FET for lvtn.3a = 0.18).  The table keeps
    # Magic's own number under magic.* where the template uses it.
    variable magic_proxy {
        lvtn.3a  magic.lvtn_fet
        lvtn.9   magic.lvtn_hvtp
        hvtp.4   magic.hvtp_fet
        lvtn.3b  {}
    }

    # Magic statements about other device families than the periphery
    # 1.8 V fets that the table is for.
    variable magic_other {SRAM SONOS {standard cell} core MV HV varactor resistor diode}

    # Part 1 of the table: the periphery rule names (not kit.*, magic.*,
    # tpl.*, size.*).
    proc part1 {tableVar} {
        upvar 1 $tableVar T
        set out {}
        foreach name [lsort -dictionary [array names T]] {
            if {[regexp {^(kit|magic|tpl|size)\.} $name]} { continue }
            if {![regexp {^[a-z][a-z0-9]*\.[0-9]+[a-z]?$} $name]} { continue }
            lappend out $name
        }
        return $out
    }

    proc read_text {path what} {
        if {![file isfile $path]} {
            error "rulecheck: $what '$path' does not exist"
        }
        set f [open $path r]
        fconfigure $f -encoding utf-8
        set text [read $f]
        close $f
        return $text
    }

    # KLayout deck: a dict NAME -> list of {value description}, value ""
    # for a qualitative message.  Also returns, under the key
    # "-garbled", a dict NAME -> message for messages that have the shape of
    # a measured rule (a value field, or a description starting "min."/
    # "max.") but no number.
    proc deck_values {path} {
        set text [read_text $path "KLayout deck"]
        set out [dict create]
        set garbled [dict create]
        set n 0
        foreach line [split $text \n] {
            if {[regexp {^\s*#} $line]} { continue }
            set re {\.output\(\s*(['"])([^'"]*)\1\s*,\s*(['"])([^'"]*)\3\s*\)}
            foreach {- q1 id q2 msg} [regexp -all -inline $re $line] {
                if {![regexp {^\s*([^\s:]+)\s*:\s+(.*)$} $msg -> name rest]} {
                    continue
                }
                incr n
                set rest [string trim $rest]
                # The value is the field after the last ": " (a colon inside
                # a word, as in areaid:ce, is not a separator).
                set idx -1
                foreach m [regexp -all -indices -inline {:\s+} $rest] {
                    set idx [lindex $m 0]
                    set end [lindex $m 1]
                }
                if {$idx >= 0} {
                    set desc [string trim [string range $rest 0 [expr {$idx - 1}]]]
                    set field [string trim [string range $rest [expr {$end + 1}] end]]
                    # Write the square sign as \u00b2: tclsh reads this file in
                    # the locale's encoding, which with no LANG is not UTF-8
                    if {[regexp {^([0-9]*\.?[0-9]+)\s*(um\u00b2|um\^2|um)$} $field -> v]} {
                        dict lappend out $name [list [expr {double($v)}] $desc]
                    } else {
                        dict set garbled $name $msg
                    }
                } else {
                    set desc $rest
                    if {[regexp -nocase {^(min|max)\M} $desc]} {
                        dict set garbled $name $msg
                    } else {
                        dict lappend out $name [list "" $desc]
                    }
                }
            }
        }
        if {$n == 0} {
            error "rulecheck: KLayout deck '$path' states no rule messages"
        }
        dict set out -garbled $garbled
        return $out
    }

    # A deck statement about the core area (areaid:ce/core) only.
    proc core_only {desc} {
        return [regexp -nocase {\m(inside|in)\s+area\w*:(ce|core)\M} $desc]
    }

    # Magic technology file: um per unit of the DRC section.  The DRC
    # section's "scalefactor S" makes its numbers 1/S of a Magic unit, and
    # the first cifoutput style's "scalefactor N nanometers" makes a Magic
    # unit N nm.
    # The lines of a top-level section of a Magic tech file (from a line
    # holding only NAME to the next line holding only "end").
    proc tech_section {text name} {
        set in 0
        set out {}
        foreach line [split $text \n] {
            if {!$in} {
                if {[string trim $line] eq $name} { set in 1 }
                continue
            }
            if {[string trim $line] eq "end"} { return [join $out \n] }
            lappend out $line
        }
        error "rulecheck: Magic tech has no complete $name section"
    }

    proc magic_units {text} {
        set cif [tech_section $text cifoutput]
        if {![regexp {(?n)^\s*scalefactor\s+([0-9.]+)[ \t]*(nanometers|angstroms)?[ \t]*$} $cif -> cs unit]} {
            error "rulecheck: Magic tech's cifoutput states no scalefactor"
        }
        switch -- $unit {
            nanometers { set lam [expr {$cs * 0.001}] }
            angstroms  { set lam [expr {$cs * 0.0001}] }
            default    { set lam [expr {$cs * 0.01}] }
        }
        set drc [tech_section $text drc]
        if {![regexp {(?n)^\s*scalefactor\s+([0-9.]+)[ \t]*$} $drc -> ds]} {
            error "rulecheck: Magic tech's drc section states no scalefactor"
        }
        return [list [expr {$lam / $ds}] $drc]
    }

    # Magic technology file: a dict NAME -> list of {value message}, NAME in
    # the periphery spelling, value in um.  Only messages that carry the
    # rule's number (%d, %a for an area) and name one rule are taken.
    proc magic_values {path} {
        set text [read_text $path "Magic tech file"]
        lassign [magic_units $text] um drc
        # Join continuation lines.
        regsub -all {\\\n} $drc " " drc
        set out [dict create]
        set n 0
        foreach line [split $drc \n] {
            if {![regexp {^\s*([a-z0-9_]+)\s+(.*?)\s*"([^"]*)"\s*$} $line -> kw args msg]} {
                continue
            }
            if {![regexp {\(([a-z0-9/]+\.[0-9]+[a-z]?)\)\s*$} $msg -> mname]} { continue }
            set a [regexp -all -inline {\S+} $args]
            if {[string match *%a* $msg]} {
                if {$kw ne "area"} { continue }
                set pos 1
                set pow 2
            } elseif {[string match *%d* $msg]} {
                set pow 1
                switch -- $kw {
                    width - maxwidth - cifwidth - cifmaxwidth { set pos 1 }
                    spacing - surround - overhang - extend - edge - edge4way - cifspacing { set pos 2 }
                    widespacing { set pos 3 }
                    area { set pos 2 }
                    default { continue }
                }
            } else {
                continue
            }
            set v [lindex $a $pos]
            if {![string is double -strict $v]} {
                error "rulecheck: Magic tech: no number for ($mname) in: $kw $args \"$msg\""
            }
            set v [expr {$v * pow($um, $pow)}]
            # Magic's spelling to the periphery rules' spelling.
            set name $mname
            regsub {^diff/tap\.} $name difftap. name
            regsub {^met1\.} $name m1. name
            regsub {^mcon\.} $name ct. name
            dict lappend out $name [list $v $msg]
            incr n
        }
        if {$n == 0} {
            error "rulecheck: Magic tech '$path' states no numbered rule"
        }
        return $out
    }

    proc same {a b} { return [expr {abs($a - $b) < 1e-6}] }

    # Compare part 1 of the table in array tableVar with the KLayout deck and
    # Magic's tech file.  Returns a dict:
    #   mismatch  {{NAME TABLE SOURCE VALUE TEXT} ...}
    #   deck      {NAME ...}   compared with the KLayout deck
    #   magic     {NAME ...}   compared with Magic
    #   neither   {NAME ...}   stated by neither
    #   proxy     {{NAME MAGICNAME MAGICVALUES TABLEVALUE} ...}
    proc compare {tableVar deckpath techpath} {
        upvar 1 $tableVar T
        variable deck_alias
        variable magic_proxy
        variable magic_other
        variable deck_words
        set D [deck_values $deckpath]
        set garbled [dict get $D -garbled]
        set M [magic_values $techpath]
        set res [dict create mismatch {} deck {} magic {} neither {} proxy {}]
        foreach name [part1 T] {
            set tv $T($name)
            # KLayout deck, by meaning.
            if {[dict exists $deck_alias $name]} {
                lassign [dict get $deck_alias $name] dname word
            } else {
                set dname $name
                regsub {^nsd\.} $dname nsdm. dname
                regsub {^psd\.} $dname psdm. dname
                set word ""
            }
            if {[dict exists $garbled $dname]} {
                error "rulecheck: KLayout deck: message for $dname (rule $name) has no number: [dict get $garbled $dname]"
            }
            set stated {}
            if {[dict exists $D $dname]} {
                foreach s [dict get $D $dname] {
                    lassign $s v desc
                    if {$v eq ""} {
                        # A message in words: only where the deck is known
                        # to state the rule so, else the deck is garbled.
                        if {![dict exists $deck_words $name] ||
                            ![string match -nocase *[lindex [dict get $deck_words $name] 0]* $desc]} {
                            error "rulecheck: KLayout deck: message for $dname (rule $name) has no number: $desc"
                        }
                        set s [list [lindex [dict get $deck_words $name] 1] $desc]
                        set v [lindex $s 0]
                    }
                    if {[core_only $desc]} { continue }
                    if {$word ne "" && ![regexp -nocase "\\m$word" $desc]} {
                        error "rulecheck: KLayout deck's $dname no longer states $name ('$word' not in: $desc)"
                    }
                    lappend stated $s
                }
            }
            if {[llength $stated]} {
                dict lappend res deck $name
                foreach s $stated {
                    lassign $s v desc
                    if {![same $v $tv]} {
                        dict lappend res mismatch [list $name $tv deck:$dname $v $desc]
                    }
                }
                continue
            }
            # Magic.
            if {[dict exists $magic_proxy $name]} {
                set mv {}
                if {[dict exists $M $name]} {
                    foreach s [dict get $M $name] { lappend mv [lindex $s 0] }
                }
                dict lappend res proxy [list $name [dict get $magic_proxy $name] [lsort -unique -real $mv] $tv]
                dict lappend res neither $name
                continue
            }
            set stated {}
            if {[dict exists $M $name]} {
                foreach s [dict get $M $name] {
                    lassign $s v msg
                    set other 0
                    foreach w $magic_other {
                        if {[regexp "\\m$w\\M" $msg]} { set other 1 }
                    }
                    if {!$other} { lappend stated $s }
                }
            }
            if {[llength $stated]} {
                dict lappend res magic $name
                set vals {}
                foreach s $stated { lappend vals [format %.4f [lindex $s 0]] }
                set vals [lsort -unique -real $vals]
                foreach v $vals {
                    if {![same $v $tv]} {
                        dict lappend res mismatch [list $name $tv magic $v \
                            "Magic states $name as [join $vals {, }]"]
                    }
                }
                continue
            }
            dict lappend res neither $name
        }
        return $res
    }

    # The Magic numbers that the table keeps under magic.*: a list of
    # mismatches {{NAME TABLE MAGICVALUES} ...} (a proxy Magic no longer
    # states is a mismatch too).
    proc compare_proxies {tableVar techpath} {
        upvar 1 $tableVar T
        variable magic_proxy
        set M [magic_values $techpath]
        set bad {}
        dict for {rule key} $magic_proxy {
            if {$key eq ""} { continue }
            if {![info exists T($key)]} {
                lappend bad [list $key "(not in table)" ""]
                continue
            }
            set vals {}
            if {[dict exists $M $rule]} {
                foreach s [dict get $M $rule] { lappend vals [lindex $s 0] }
            }
            set vals [lsort -unique -real $vals]
            if {[llength $vals] != 1 || ![same [lindex $vals 0] $T($key)]} {
                lappend bad [list $key $T($key) $vals]
            }
        }
        return $bad
    }
}
