# Cell functions

# Each cell's function, pins and port order, for the view writers and the
# characteriser.  The port order is the kit's: inputs, VGND VNB VPB VPWR,
# outputs.  settle is the time the output takes to come within 5% of its
# rail after the input's midpoint, in FO4 delays a fanout-4 load, rounded up
# from the first characterisation; the characteriser allows twice that.
# family names the library a cell belongs to; an ag_ cell's kit is the
# kit's cell it stands beside.  A sequential cell (kind sequential) has
# no function: its ff names the state and its clock and next_state the
# pins; the lists below leave it out unless asked.

namespace eval cells {
    variable C
    array set C {
        ag_inv_1   {family ag inputs {A}   outputs {Y} function {Y {!A}}     settle 3 kit sky130_fd_sc_hd__inv_1}
        ag_nand2_1 {family ag inputs {A B} outputs {Y} function {Y {!(A&B)}} settle 3 kit sky130_fd_sc_hd__nand2_1}
        ag_xor2_1  {family ag inputs {A B} outputs {X} function {X {(A^B)}}  settle 3 kit sky130_fd_sc_hd__xor2_1}
        ag_dfxtp_1 {family ag kind sequential inputs {CLK D} outputs {Q} ff {IQ IQ_N} clock CLK next_state D
                    settle 4 kit sky130_fd_sc_hd__dfxtp_1}
        sky130_fd_sc_hd__inv_1   {family kit inputs {A}   outputs {Y} function {Y {!A}}     settle 3}
        sky130_fd_sc_hd__nand2_1 {family kit inputs {A B} outputs {Y} function {Y {!(A&B)}} settle 3}
        sky130_fd_sc_hd__xor2_1  {family kit inputs {A B} outputs {X} function {X {(A^B)}}  settle 3}
    }
    variable supplies {VGND VNB VPB VPWR}
    # Each family's reference inverter, whose FO4 delay sets the family's
    # time scale; its Liberty is named FAMILY_CORNER
    variable families {
        ag  {reference ag_inv_1}
        kit {reference sky130_fd_sc_hd__inv_1}
    }

    # Cells of one family, ag unless named, of the kinds named
    # (combinational unless asked)
    proc names {{family ag} {kinds combinational}} {
        variable C
        family_get $family reference
        set out {}
        foreach cell [lsort [array names C]] {
            if {[dict get $C($cell) family] eq $family && [kind $cell] in $kinds} { lappend out $cell }
        }
        return $out
    }
    proc known {cell} { variable C; return [info exists C($cell)] }
    # A cell's kind: combinational unless it says
    proc kind {cell} {
        variable C
        if {![info exists C($cell)]} { error "cells: unknown cell '$cell'" }
        return [expr {[dict exists $C($cell) kind] ? [dict get $C($cell) kind] : "combinational"}]
    }
    proc sequential {cell} { return [expr {[kind $cell] eq "sequential"}] }
    proc family {cell} { return [get $cell family] }
    proc family_get {family key} {
        variable families
        if {![dict exists $families $family]} {
            error "cells: unknown family '$family'; the families are [join [dict keys $families] {, }]"
        }
        return [dict get $families $family $key]
    }
    # The cell of the other family that CELL stands beside
    proc counterpart {cell} {
        if {[family $cell] eq "ag"} { return [get $cell kit] }
        foreach other [names ag] {
            if {[get $other kit] eq $cell} { return $other }
        }
        error "cells: no ag_ cell stands beside '$cell'"
    }
    proc get {cell key} {
        variable C
        if {![info exists C($cell)]} { error "cells: unknown cell '$cell'" }
        set d $C($cell)
        if {![dict exists $d $key]} { error "cells: cell '$cell' has no '$key'" }
        return [dict get $d $key]
    }
    proc ports {cell} {
        variable supplies
        return [concat [get $cell inputs] $supplies [get $cell outputs]]
    }

    # Evaluate a Liberty function for one input state (a dict PIN 0|1)
    proc evaluate {function state} {
        set e $function
        # Replace longer names first, so A1 is not read as A then 1
        foreach pin [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} [dict keys $state]] {
            regsub -all "\\m${pin}\\M" $e [dict get $state $pin] e
        }
        if {[regexp {[A-Za-z_]} $e]} { error "cells: '$function' names a pin with no value in '$state'" }
        return [expr "($e) ? 1 : 0"]
    }

    # Every input state of a cell, as dicts PIN 0|1, in binary order
    proc states {cell} {
        set ins [get $cell inputs]
        set out {}
        for {set n 0} {$n < (1 << [llength $ins])} {incr n} {
            set s {}
            set k [llength $ins]
            foreach p $ins { incr k -1; dict set s $p [expr {($n >> $k) & 1}] }
            lappend out $s
        }
        return $out
    }

    # Arcs of a cell: one list entry a timing group, as a dict with pin,
    # out, sense, when ("" for none) and sides (the side states it stands
    # for; its delay is the slowest of them).  A pin that drives its output
    # in both senses gets one group a side state, each with its when.
    proc arcs {cell} {
        set ins [get $cell inputs]
        set out {}
        foreach {o f} [get $cell function] {
            foreach pin $ins {
                set by_sense [dict create]
                foreach s [states $cell] {
                    if {[dict get $s $pin]} { continue }
                    set low [evaluate $f $s]
                    set high [evaluate $f [dict replace $s $pin 1]]
                    if {$low == $high} { continue }
                    set sense [expr {$high ? "positive_unate" : "negative_unate"}]
                    dict lappend by_sense $sense [dict remove $s $pin]
                }
                if {[dict size $by_sense] == 0} { error "cells: $cell pin $pin never changes $o" }
                if {[dict size $by_sense] == 1} {
                    dict for {sense list} $by_sense {
                        lappend out [dict create pin $pin out $o sense $sense when "" sides $list]
                    }
                } else {
                    dict for {sense list} $by_sense {
                        foreach side $list {
                            set terms {}
                            dict for {p v} $side { lappend terms [expr {$v ? $p : "!$p"}] }
                            lappend out [dict create pin $pin out $o sense $sense \
                                when [join $terms &] sides [list $side]]
                        }
                    }
                }
            }
        }
        return $out
    }
}
