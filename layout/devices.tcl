# Device procs

namespace eval ag {
    variable columns {}
    variable slots
    array set slots {}
    variable column_x0 {}
    variable column_x1 {}
    variable slot_left {}
    variable slot_right {}
    variable contacts
    array set contacts {}
    variable npc_bumps {}

    # Read a slot: its body, least width, kind and nets
    proc slot_body {item} { return [lindex [split $item @] 0] }
    proc slot_min {item} {
        set parts [split $item @]
        if {[llength $parts] == 1} { return 0 }
        set w [lindex $parts 1]
        if {[llength $parts] != 2 || ![string is double -strict $w] || $w <= 0} {
            error "ag: bad slot width in '$item'"
        }
        return $w
    }
    proc slot_kind {item} { return [lindex [split [slot_body $item] :] 0] }
    proc slot_net {item i} { return [lindex [split [slot_body $item] :] $i] }

    proc check_slot {item} {
        slot_min $item
        set body [slot_body $item]
        switch -- [slot_kind $item] {
            c { if {[llength [split $body :]] != 2} { error "ag: bad slot '$item'" } }
            b { if {[llength [split $body :]] != 3} { error "ag: bad slot '$item'" } }
            s - - { if {$body ne "s" && $body ne "-"} { error "ag: bad slot '$item'" } }
            default { error "ag: bad slot '$item'" }
        }
    }

    # Distance from a gate's edge to the centre of the contact beside it
    proc contact_offset {} {
        return [expr {[rules::get licon.11] + [rules::get licon.1] / 2.0}]
    }

    # Whether column i has a device in row n or p
    proc has_device {row i} {
        variable columns
        if {$i < 0 || $i >= [llength $columns]} { return 0 }
        return [expr {[lindex $columns $i [expr {$row eq "n" ? 1 : 3}]] ne "-"}]
    }
    # Devices left and right of slot k in a row: 0 none, 1 left, 2 right, 3 both
    proc slot_sides {row k} {
        return [expr {[has_device $row [expr {$k - 1}]] + 2 * [has_device $row $k]}]
    }

    # Width that slot k needs in one row
    proc slot_need {row k} {
        variable slots
        set item [lindex $slots($row) $k]
        set sides [slot_sides $row $k]
        switch -- [slot_kind $item] {
            c { set w [expr {$sides == 3 ? [rules::get tpl.sd_mid] : [rules::get tpl.sd_end]}] }
            s { set w [rules::get tpl.sd_gap] }
            b { set w [expr {2*[rules::get tpl.sd_end] + [rules::get difftap.3]}] }
            - { set w 0 }
        }
        return [expr {max($w, [slot_min $item])}]
    }

    # Refuse a slot that does not fit the devices beside it
    proc check_row_slots {row} {
        variable slots
        set k 0
        foreach item $slots($row) {
            set sides [slot_sides $row $k]
            switch -- [slot_kind $item] {
                - { if {$sides} { error "ag: $row slot $k has a device beside it but no diffusion" } }
                c { if {!$sides} { error "ag: $row slot $k has a contact but no device beside it" } }
                s - b { if {$sides != 3} { error "ag: $row slot $k ('$item') needs a device on each side" } }
            }
            incr k
        }
    }

    # Draw a cell's devices as a row of poly columns (gates) over an n row
    # (the template's nfet_01v8_lvt band) and a p row (its pfet_01v8 band):
    #
    #   ag::rows {COLUMN ...} {NSLOT ...} {PSLOT ...}
    #
    # COLUMN is {LN NETN LP NETP WP}: the nfet's length and gate net ("-" for
    # no nfet in that column), the pfet's length, gate net and width ("-" for
    # none).  A column's two gates share one net.  Each row has one slot more
    # than there are columns: the source/drain left of the first column,
    # between columns and right of the last, each one of
    #   c:NET        a contacted source/drain on net NET; beside a column
    #                with no device in this row, the diffusion ends there
    #   s            a shared, uncontacted diffusion between two series gates
    #   b:LEFT:RIGHT a break: the diffusion ends contacted on net LEFT and
    #                restarts contacted on net RIGHT
    #   -            no diffusion (only between columns with no device there)
    # A slot may end in @W, a least width in um that the cell script derives
    # from the rule table (room for a wire, say).  Columns are placed left to
    # right from the template's edge keep-out; a slot between two pieces of
    # diffusion grows until they keep difftap.3.  ag::sites gives the least
    # number of sites the devices need, before ag::start.
    proc rows {column_list nslot_list pslot_list} {
        variable width
        set need [place $column_list $nslot_list $pslot_list]
        if {$need > $width + 1e-9} {
            error "ag: the devices need [format %.3f $need] um, the cell is $width um wide"
        }
        draw_row n
        draw_row p
        draw_poly
    }

    # The least whole number of sites that holds the devices
    proc sites {column_list nslot_list pslot_list} {
        set need [place $column_list $nslot_list $pslot_list]
        set site [rules::get tpl.site]
        return [expr {int(ceil($need / $site - 1e-9))}]
    }

    # Place the columns and slots; return the width they need (um)
    proc place {column_list nslot_list pslot_list} {
        variable columns
        variable slots
        set n [llength $column_list]
        if {$n < 1} { error "ag: a cell needs at least one column" }
        if {[llength $nslot_list] != $n + 1 || [llength $pslot_list] != $n + 1} {
            error "ag: $n columns need [expr {$n+1}] slots in each row"
        }
        foreach item [concat $nslot_list $pslot_list] { check_slot $item }
        set wmax [rules::get tpl.pfet_wmax]
        set wmin [rules::get difftap.2]
        foreach column $column_list {
            if {[llength $column] != 5} { error "ag: column '$column' needs LN NETN LP NETP WP" }
            lassign $column ln gn lp gp wp
            if {$gn ne "-" && $gp ne "-" && $gn ne $gp} {
                error "ag: column '$column' joins two gate nets"
            }
            if {$gn eq "-" && $gp eq "-"} { error "ag: column '$column' has no device" }
            if {$gp ne "-" && ($wp > $wmax + 1e-9 || $wp < $wmin - 1e-9)} {
                error "ag: pfet width $wp outside $wmin..$wmax"
            }
            foreach l [list $ln $lp] g [list $gn $gp] {
                if {$g ne "-" && $l < [rules::get poly.1a] - 1e-9} { error "ag: gate length $l under poly.1a" }
            }
        }
        set columns $column_list
        set slots(n) $nslot_list
        set slots(p) $pslot_list
        check_row_slots n
        check_row_slots p
        # Widen the slot after a piece of diffusion until the next piece in
        # that row keeps difftap.3; each round fixes at least one gap
        set extra [lrepeat [expr {$n + 1}] 0]
        for {set round 0} {$round <= 2 * $n} {incr round} {
            set need [place_once $extra]
            set short [diffusion_short]
            if {![llength $short]} { return $need }
            lassign $short k deficit
            lset extra $k [rules::grid_up [expr {[lindex $extra $k] + $deficit}]]
        }
        error "ag: the diffusion spacing did not settle"
    }

    # One placement with the given extra width per slot; returns the width
    proc place_once {extra} {
        variable columns
        variable column_x0
        variable column_x1
        variable slot_left
        variable slot_right
        set n [llength $columns]
        set end0 [expr {max([slot_need n 0], [slot_need p 0])}]
        set x [rules::grid_up [expr {max([rules::get tpl.gate_edge], [rules::get tpl.diff_edge] + $end0)}]]
        set column_x0 {}
        set column_x1 {}
        set slot_left [list [rules::grid [expr {$x - $end0}]]]
        set slot_right [list $x]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $columns $i] ln gn lp gp wp
            set L [expr {max($gn eq "-" ? 0 : $ln, $gp eq "-" ? 0 : $lp)}]
            lappend column_x0 $x
            set x [rules::grid [expr {$x + $L}]]
            lappend column_x1 $x
            if {$i < $n - 1} {
                set k [expr {$i + 1}]
                set w [expr {max([slot_need n $k], [slot_need p $k], [rules::get poly.2]) + [lindex $extra $k]}]
                lappend slot_left $x
                set x [rules::grid_up [expr {$x + $w}]]
                lappend slot_right $x
            }
        }
        set end1 [expr {max([slot_need n $n], [slot_need p $n])}]
        lappend slot_left $x
        lappend slot_right [rules::grid [expr {$x + $end1}]]
        return [expr {max($x + [rules::get tpl.gate_edge], $x + $end1 + [rules::get tpl.diff_edge])}]
    }

    # The first pair of diffusion pieces closer than difftap.3 in a row:
    # {slot deficit}, the slot right of the first piece; or {} if none
    proc diffusion_short {} {
        variable columns
        set n [llength $columns]
        set best {}
        foreach row {n p} {
            set last {}
            for {set i 0} {$i < $n} {incr i} {
                if {![has_device $row $i]} { continue }
                lassign [diffusion_extent $row $i] x0 x1
                if {$last ne ""} {
                    lassign $last j lx1
                    set gap [expr {$x0 - $lx1}]
                    set joined [expr {$j == $i - 1 && [slot_kind [lindex $::ag::slots($row) $i]] ne "b"}]
                    if {!$joined && $gap < [rules::get difftap.3] - 1e-9} {
                        set k [expr {$j + 1}]
                        if {$best eq "" || $k < [lindex $best 0]} {
                            set best [list $k [expr {[rules::get difftap.3] - $gap}]]
                        }
                    }
                }
                set last [list $i $x1]
            }
        }
        return $best
    }

    # Left and right ends of the diffusion of column i's device in a row
    proc diffusion_extent {row i} {
        variable slots
        set c2 [expr {[rules::get licon.1] / 2.0}]
        set a [rules::get licon.5a]
        set p7 [rules::get poly.7]
        set gx0 [gate_x0 $row $i]
        set gx1 [expr {$gx0 + [gate_length $row $i]}]
        set k $i
        if {[slot_sides $row $k] == 3 && [slot_kind [lindex $slots($row) $k]] ne "b"} {
            set x0 [column_right [expr {$i - 1}]]
        } else {
            set x0 [rules::grid [expr {min([contact_x $row $k 1] - $c2 - $a, $gx0 - $p7)}]]
        }
        set k [expr {$i + 1}]
        if {[slot_sides $row $k] == 3 && [slot_kind [lindex $slots($row) $k]] ne "b"} {
            set x1 [column_left $k]
        } else {
            set x1 [rules::grid [expr {max([contact_x $row $k 0] + $c2 + $a, $gx1 + $p7)}]]
        }
        return [list $x0 $x1]
    }

    # Gate of column i in a row: length and left edge, centred on the column
    proc gate_length {row i} {
        variable columns
        return [lindex $columns $i [expr {$row eq "n" ? 0 : 2}]]
    }
    proc gate_x0 {row i} {
        return [rules::grid [expr {[column_x $i] - [gate_length $row $i] / 2.0}]]
    }

    # Refuse a gate closer to the left or right edge than the keep-out
    proc check_gate {gx0 gx1} {
        variable width
        set keep [rules::get tpl.gate_edge]
        if {$gx0 < $keep - 1e-9 || $gx1 > $width - $keep + 1e-9} {
            error "ag: gate $gx0..$gx1 is closer than the keep-out $keep um to an edge of the $width um cell"
        }
    }

    # Positions after ag::rows: a column's centre and edges, a slot's centre
    proc column_x {i} {
        variable column_x0
        variable column_x1
        return [rules::grid [expr {([lindex $column_x0 $i] + [lindex $column_x1 $i]) / 2.0}]]
    }
    proc column_left {i} { variable column_x0; return [lindex $column_x0 $i] }
    proc column_right {i} { variable column_x1; return [lindex $column_x1 $i] }
    proc slot_x {k} {
        variable slot_left
        variable slot_right
        return [rules::grid [expr {([lindex $slot_left $k] + [lindex $slot_right $k]) / 2.0}]]
    }

    # Centre of the contact at slot k of a row.  A contact between two
    # devices sits at the slot's centre; one beside a single device, or
    # either side of a break (side 0 left, 1 right), sits licon.11 from
    # that device's gate.
    proc contact_x {row k {side 0}} {
        variable slots
        set sides [slot_sides $row $k]
        set kind [slot_kind [lindex $slots($row) $k]]
        if {$sides == 3 && $kind ne "b"} { return [slot_x $k] }
        if {$sides == 1 || ($sides == 3 && $side == 0)} {
            set i [expr {$k - 1}]
            return [rules::grid [expr {[gate_x0 $row $i] + [gate_length $row $i] + [contact_offset]}]]
        }
        return [rules::grid [expr {[gate_x0 $row $k] - [contact_offset]}]]
    }

    # Band of a row: y0, y1 of the diffusion at column i
    proc band {row i} {
        variable columns
        if {$row eq "n"} {
            return [list [rules::get tpl.nfet_y0] [rules::get tpl.nfet_y1]]
        }
        set wp [lindex $columns $i 4]
        set y0 [rules::get tpl.pfet_y0]
        return [list $y0 [rules::grid [expr {$y0 + $wp}]]]
    }

    proc draw_row {row} {
        variable columns
        variable slots
        set fet  [expr {$row eq "n" ? "nfetlvt" : "pfet"}]
        set diff [expr {$row eq "n" ? "ndiff" : "pdiff"}]
        set cont [expr {$row eq "n" ? "ndiffc" : "pdiffc"}]
        set n [llength $columns]
        # Draw each gate with its diffusion either side
        for {set i 0} {$i < $n} {incr i} {
            if {![has_device $row $i]} { continue }
            set gx0 [gate_x0 $row $i]
            set gx1 [rules::grid [expr {$gx0 + [gate_length $row $i]}]]
            lassign [band $row $i] y0 y1
            check_gate $gx0 $gx1
            rect $fet $gx0 $y0 $gx1 $y1
            lassign [diffusion_extent $row $i] x0 x1
            rect $diff $x0 $y0 $gx0 $y1
            rect $diff $gx1 $y0 $x1 $y1
        }
        # Contact each slot across the narrower band beside it
        for {set k 0} {$k <= $n} {incr k} {
            set item [lindex $slots($row) $k]
            set kind [slot_kind $item]
            if {$kind ne "c" && $kind ne "b"} { continue }
            set sides [slot_sides $row $k]
            foreach side {0 1} {
                if {$kind eq "c" && $side == 1} { break }
                if {$kind eq "b"} {
                    set net [slot_net $item [expr {$side + 1}]]
                    set i [expr {$k - 1 + $side}]
                    lassign [band $row $i] y0 y1
                } else {
                    set net [slot_net $item 1]
                    set y0 [rules::get tpl.pfet_y0]
                    set y1 {}
                    foreach i [list [expr {$k - 1}] $k] {
                        if {![has_device $row $i]} { continue }
                        lassign [band $row $i] y0 b1
                        set y1 [expr {$y1 eq "" ? $b1 : min($y1, $b1)}]
                    }
                }
                diff_contact $row $k $side $cont [contact_x $row $k $side] $y0 $y1 $net
            }
        }
    }

    # Draw a column of diffusion contacts centred at x across the band
    # y0..y1, with li over them (li.5 lengthwise), and record it as the
    # contact of slot k (side 0 or 1 of a break)
    proc diff_contact {row k side cont x y0 y1 net} {
        variable contacts
        set c [rules::get licon.1]
        set s [rules::get licon.2]
        set e [rules::get licon.5c]
        set li5 [rules::get li.5]
        set span [expr {$y1 - $y0 - 2*$e}]
        set m [expr {int(floor(($span + $s) / ($c + $s) + 1e-9))}]
        if {$m < 1} { error "ag: band $y0..$y1 holds no contact" }
        set used [expr {$m*$c + ($m-1)*$s}]
        set yb [rules::grid [expr {($y0 + $y1 - $used) / 2.0}]]
        # Keep the li clear of the gate contacts' li in the channel
        if {$row eq "p" && $yb - $li5 < [rules::get tpl.pli_y0] - 1e-9} {
            set yb [rules::grid [expr {[rules::get tpl.pli_y0] + $li5}]]
            set m [expr {int(floor(($y1 - $e - $yb + $s) / ($c + $s) + 1e-9))}]
        }
        if {$row eq "n" && $yb + $used + $li5 > [rules::get tpl.nli_y1] + 1e-9} {
            set m [expr {int(floor(([rules::get tpl.nli_y1] - $li5 - $y0 - $e + $s) / ($c + $s) + 1e-9))}]
            set used [expr {$m*$c + ($m-1)*$s}]
            set yb [rules::grid [expr {[rules::get tpl.nli_y1] - $li5 - $used}]]
        }
        if {$m < 1} { error "ag: band $y0..$y1 holds no contact clear of the channel" }
        set used [expr {$m*$c + ($m-1)*$s}]
        set x0 [rules::grid [expr {$x - $c/2.0}]]
        for {set j 0} {$j < $m} {incr j} {
            set yy [rules::grid [expr {$yb + $j*($c + $s)}]]
            rect $cont $x0 $yy [expr {$x0 + $c}] [expr {$yy + $c}]
        }
        set ytop [rules::grid [expr {$yb + $used}]]
        rect locali $x0 [expr {$yb - $li5}] [expr {$x0 + $c}] [expr {$ytop + $li5}]
        set contacts($row,$k,$side) [list $net $x0 [expr {$yb - $li5}] [expr {$x0 + $c}] [expr {$ytop + $li5}]]
    }

    # Draw each column's poly stripe over its devices with end caps
    # (poly.8); where the n and p gates differ in length the stripe steps
    # at the high row, inside the channel
    proc draw_poly {} {
        variable columns
        set n [llength $columns]
        set ymid [rules::get tpl.row_high_y0]
        set cap [rules::get poly.8]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $columns $i] ln gn lp gp wp
            set xc [column_x $i]
            if {$gn ne "-"} {
                set x0 [rules::grid [expr {$xc - $ln/2.0}]]
                set top [expr {$gp ne "-" ? $ymid : [rules::get tpl.nfet_y1] + $cap}]
                rect poly $x0 [expr {[rules::get tpl.nfet_y0] - $cap}] [expr {$x0 + $ln}] $top
            }
            if {$gp ne "-"} {
                set x0 [rules::grid [expr {$xc - $lp/2.0}]]
                lassign [band p $i] y0 y1
                set bottom [expr {$gn ne "-" ? $ymid : $y0 - $cap}]
                rect poly $x0 $bottom [expr {$x0 + $lp}] [expr {$y1 + $cap}]
            }
        }
    }

    # Rows of gate contacts: low or high; anything else is refused
    proc row_y {row} {
        if {$row ni {low high}} {
            error "ag: gate contact row '$row' is neither low nor high"
        }
        return [list [rules::get tpl.row_${row}_y0] [rules::get tpl.row_${row}_y1]]
    }

    # Extend column i's stripe (its one device's) to cover y0..y1 in the
    # channel, for a column with one device
    proc reach {i y0 y1} {
        variable columns
        lassign [lindex $columns $i] ln gn lp gp wp
        if {$gn ne "-" && $gp ne "-"} { return }
        set row [expr {$gn eq "-" ? "p" : "n"}]
        set L [gate_length $row $i]
        set sx0 [gate_x0 $row $i]
        if {$row eq "p"} {
            rect poly $sx0 $y0 [expr {$sx0 + $L}] [rules::get tpl.pfet_y0]
        } else {
            rect poly $sx0 [rules::get tpl.nfet_y1] [expr {$sx0 + $L}] $y1
        }
    }

    # The x extent of column i's widest gate
    proc column_span {i} { return [list [column_left $i] [column_right $i]] }

    # Draw a gate contact for column i in a row (low or high), centred at x
    # (um): the poly pad (licon.8 across, licon.8a lengthwise) joined to the
    # column's stripe, li over the contact with li.5 above and below, and
    # NPC round it.  Returns the li pad {x0 y0 x1 y1}.
    proc gate_contact {i x row} {
        lassign [row_y $row] y0 y1
        set c [rules::get licon.1]
        set x0 [rules::grid [expr {$x - $c/2.0}]]
        set x1 [expr {$x0 + $c}]
        set px0 [expr {$x0 - [rules::get licon.8]}]
        set px1 [expr {$x1 + [rules::get licon.8]}]
        set py0 [rules::get tpl.row_${row}_pad_y0]
        set py1 [rules::get tpl.row_${row}_pad_y1]
        rect poly $px0 $py0 $px1 $py1
        # Join the pad to the column's stripe
        lassign [column_span $i] cx0 cx1
        rect poly [expr {min($cx0, $px0)}] $py0 [expr {max($cx1, $px1)}] $py1
        reach $i $py0 $py1
        rect polycont $x0 $y0 $x1 $y1
        npc_cover $x0 $y0 $x1 $y1
        set pad [list $x0 [expr {$y0 - [rules::get li.5]}] $x1 [expr {$y1 + [rules::get li.5]}]]
        rect locali {*}$pad
        return $pad
    }

    # Join columns i..j (one gate net) with poly across the channel at a
    # row's pad height
    proc poly_bar {i j row} {
        row_y $row
        set py0 [rules::get tpl.row_${row}_pad_y0]
        set py1 [rules::get tpl.row_${row}_pad_y1]
        rect poly [column_left $i] $py0 [column_right $j] $py1
        for {set k $i} {$k <= $j} {incr k} { reach $k $py0 $py1 }
    }

    # Join the pfet stripes of the given columns (one gate net) with poly
    # above the p row, poly.2 clear of every other stripe's end cap; the
    # track keeps half of poly.2 from the top edge, so mirrored rows keep
    # poly.2
    proc poly_track {column_list} {
        variable columns
        set top 0
        for {set i 0} {$i < [llength $columns]} {incr i} {
            if {[has_device p $i]} { set top [expr {max($top, [lindex [band p $i] 1])}] }
        }
        set y0 [rules::grid_up [expr {$top + [rules::get poly.8] + [rules::get poly.2]}]]
        set y1 [rules::grid [expr {$y0 + [rules::get poly.1a]}]]
        if {$y1 > [rules::get tpl.height] - [rules::get tpl.poly_edge] + 1e-9} {
            error "ag: the poly track above the p row ($y0..$y1) is too close to the top edge"
        }
        set xs {}
        foreach i $column_list {
            if {![has_device p $i]} { error "ag: column $i has no pfet to join above the p row" }
            set sx0 [gate_x0 p $i]
            set sx1 [rules::grid [expr {$sx0 + [gate_length p $i]}]]
            rect poly $sx0 [lindex [band p $i] 1] $sx1 $y1
            lappend xs $sx0 $sx1
        }
        rect poly [tcl::mathfunc::min {*}$xs] $y0 [tcl::mathfunc::max {*}$xs] $y1
        return [list $y0 $y1]
    }

    # Cover a poly contact with NPC (licon.15 round it).  Where that leaves
    # the template's band, add a bump to the NPC mask hints; bumps closer
    # than npc.2 merge, so npc.1 and npc.2 hold.
    proc npc_cover {x0 y0 x1 y1} {
        variable npc_bumps
        set e [rules::get licon.15]
        set ny0 [rules::grid [expr {$y0 - $e}]]
        set ny1 [rules::grid [expr {$y1 + $e}]]
        set band0 [rules::get tpl.npc_y0]
        set band1 [rules::get tpl.npc_y1]
        if {$ny0 >= $band0 - 1e-9 && $ny1 <= $band1 + 1e-9} { return }
        lappend npc_bumps [list [rules::grid [expr {$x0 - $e}]] [expr {min($ny0, $band0)}] \
                               [rules::grid [expr {$x1 + $e}]] [expr {max($ny1, $band1)}]]
        npc_hints
    }
    proc npc_hints {} {
        variable npc_bumps
        variable width
        variable hints
        set gap [rules::get npc.2]
        set merged {}
        foreach b [lsort -real -index 0 $npc_bumps] {
            if {[llength $merged]} {
                lassign [lindex $merged end] mx0 my0 mx1 my1
                if {[lindex $b 0] - $mx1 < $gap - 1e-9} {
                    lassign $b bx0 by0 bx1 by1
                    lset merged end [list $mx0 [expr {min($my0, $by0)}] [expr {max($mx1, $bx1)}] [expr {max($my1, $by1)}]]
                    continue
                }
            }
            lappend merged $b
        }
        # Keep a bump half of npc.2 from the left and right edges, so that
        # it leaves npc.2 to any neighbour's NPC outside the band
        set keep [expr {$gap / 2.0}]
        set hints(NPC) {}
        hint NPC 0 [rules::get tpl.npc_y0] $width [rules::get tpl.npc_y1]
        foreach b $merged {
            lassign $b x0 y0 x1 y1
            if {$x0 < $keep - 1e-9 || $x1 > $width - $keep + 1e-9} {
                error "ag: NPC round a low-row contact at $x0..$x1 is closer than $keep um to an edge"
            }
            hint NPC $x0 $y0 $x1 $y1
        }
    }

    # Draw li1 and met1 wires (um); they keep their edge distance
    # (tpl.li_edge, tpl.m1_edge) from the left and right cell edges, and
    # only ag::start draws the rails
    proc li {x0 y0 x1 y1} { rect locali $x0 $y0 $x1 $y1 }
    proc m1 {x0 y0 x1 y1} { rect metal1 $x0 $y0 $x1 $y1 }
    # Draw a strip of a layer's minimum width (rule width_rule) centred on x
    # (vertical) or on y (horizontal)
    proc vstrip {layer width_rule x y0 y1} {
        set h [expr {[rules::get $width_rule] / 2.0}]
        rect $layer [rules::grid [expr {$x - $h}]] $y0 [rules::grid [expr {$x + $h}]] $y1
    }
    proc hstrip {layer width_rule y x0 x1} {
        set h [expr {[rules::get $width_rule] / 2.0}]
        rect $layer $x0 [rules::grid [expr {$y - $h}]] $x1 [rules::grid [expr {$y + $h}]]
    }
    proc li_v {x y0 y1} { vstrip locali li.1 $x $y0 $y1 }
    proc li_h {y x0 x1} { hstrip locali li.1 $y $x0 $x1 }
    proc m1_v {x y0 y1} { vstrip metal1 m1.1 $x $y0 $y1 }
    proc m1_h {y x0 x1} { hstrip metal1 m1.1 $y $x0 $x1 }
    # Draw an mcon at (x, y) on li with its met1 pad (m1.4 round it, m1.5
    # above and below); returns the pad {x0 y0 x1 y1}
    proc via {x y} {
        mcon $x $y
        set c [expr {[rules::get ct.1] / 2.0}]
        set pad [list [rules::grid [expr {$x - $c - [rules::get m1.4]}]] [rules::grid [expr {$y - $c - [rules::get m1.5]}]] \
                      [rules::grid [expr {$x + $c + [rules::get m1.4]}]] [rules::grid [expr {$y + $c + [rules::get m1.5]}]]]
        rect metal1 {*}$pad
        return $pad
    }
    proc mcon {x y} {
        set c [rules::get ct.1]
        set x0 [rules::grid [expr {$x - $c/2.0}]]
        set y0 [rules::grid [expr {$y - $c/2.0}]]
        rect viali $x0 $y0 [expr {$x0 + $c}] [expr {$y0 + $c}]
    }

    # Track positions of the kit (li1 pin access)
    proc track_x {k} { return [rules::grid [expr {[rules::get kit.track_x0] + $k * [rules::get tpl.site]}]] }
    proc track_y {k} { return [rules::grid [expr {[rules::get kit.track_y0] + $k * [rules::get kit.track_dy]}]] }

    # Widen a pin's li pad {x0 y0 x1 y1} sideways (dir +1 right, -1 left) to
    # the next track x if it covers none, so the pin reaches a crossing
    proc pad_to_track {pad dir} {
        lassign $pad x0 y0 x1 y1
        set k [expr {int(ceil(($x0 - [rules::get kit.track_x0]) / [rules::get tpl.site] - 1e-9))}]
        if {[track_x $k] <= $x1 + 1e-9} { return $pad }
        set h [expr {[rules::get li.1] / 2.0}]
        if {$dir > 0} {
            set x1 [rules::grid [expr {[track_x $k] + $h}]]
        } else {
            set x0 [rules::grid [expr {[track_x [expr {$k - 1}]] - $h}]]
        }
        li $x0 $y0 $x1 $y1
        return [list $x0 $y0 $x1 $y1]
    }

    # Label a signal pin on li1 at a point (um) of li that is no contact;
    # its li must cover one of the kit's track crossings (tests/lef.test)
    proc pin {name use x y} {
        variable labels
        box [u $x] [u $y] [u $x] [u $y]
        label $name FreeSans 0.1 0 0 0 c locali
        lappend labels $name $use
    }

    # The li of the contact at slot k of a row (side 0 or 1 of a break):
    # {net x0 y0 x1 y1}
    proc contact {row k {side 0}} {
        variable contacts
        if {![info exists contacts($row,$k,$side)]} { error "ag: no $row contact at slot $k side $side" }
        return $contacts($row,$k,$side)
    }
    # Its centre x
    proc contact_centre {row k {side 0}} {
        lassign [contact $row $k $side] net x0 y0 x1 y1
        return [rules::grid [expr {($x0 + $x1) / 2.0}]]
    }

    # Join the n and p contacts of slot k with li (an output or inner node)
    proc strap {k} {
        lassign [contact n $k] nn nx0 ny0 nx1 ny1
        lassign [contact p $k] pn px0 py0 px1 py1
        if {$nn ne $pn} { error "ag: strap at slot $k joins nets $nn and $pn" }
        li [expr {min($nx0, $px0)}] $ny0 [expr {max($nx1, $px1)}] $py1
    }

    # Run li from a diffusion contact to a rail
    proc to_rail {row k rail {side 0}} {
        lassign [contact $row $k $side] net cx0 cy0 cx1 cy1
        if {$net ne $rail} { error "ag: contact $row $k on $net is not on $rail" }
        if {$rail eq "VGND"} {
            li $cx0 0 $cx1 $cy1
        } else {
            li $cx0 $cy0 $cx1 [rules::get tpl.height]
        }
    }

    # Run li from a diffusion contact to the channel route (tpl.route_y):
    # up from the n row, down from the p row; returns its centre x
    proc to_route {row k {side 0}} {
        lassign [contact $row $k $side] net cx0 cy0 cx1 cy1
        set h [expr {[rules::get li.1] / 2.0}]
        set y [rules::get tpl.route_y]
        if {$row eq "n"} {
            li $cx0 $cy0 $cx1 [expr {$y + $h}]
        } else {
            li $cx0 [expr {$y - $h}] $cx1 $cy1
        }
        return [rules::grid [expr {($cx0 + $cx1) / 2.0}]]
    }

    # Run the channel route (li1 on the track y tpl.route_y) from x0 to x1,
    # the centres of two contact columns
    proc route {x0 x1} {
        set h [expr {[rules::get li.1] / 2.0}]
        li_h [rules::get tpl.route_y] [rules::grid [expr {min($x0, $x1) - $h}]] [rules::grid [expr {max($x0, $x1) + $h}]]
    }

    # Join a diffusion contact to the li of the slot right (dir +1) or left
    # (dir -1) across one gate, along the contact's own height in its row,
    # where the slot across the gate holds no contact; returns the x of
    # the slot it reaches
    proc jog {row k dir {side 0}} {
        variable slots
        lassign [contact $row $k $side] net cx0 cy0 cx1 cy1
        set to [expr {$k + $dir}]
        if {[slot_kind [lindex $slots($row) $to]] ne "s"} {
            error "ag: $row slot $to holds a contact; a jog crosses only to a shared diffusion"
        }
        set x [slot_x $to]
        set h [expr {[rules::get li.1] / 2.0}]
        set c [rules::get licon.1]
        set yc [expr {$row eq "n" ? $cy1 - [rules::get li.5] - $c / 2.0 : $cy0 + [rules::get li.5] + $c / 2.0}]
        li_h [rules::grid $yc] [rules::grid [expr {min($cx0, $x - $h)}]] [rules::grid [expr {max($cx1, $x + $h)}]]
        return $x
    }
}

namespace eval ag {
    # Read a finger count from the rule table, refusing one that is not a
    # whole number within lo..hi, the range the cell script draws
    proc fingers {name lo hi} {
        set v [rules::get $name]
        if {![string is integer -strict $v] || $v < $lo || $v > $hi} {
            error "ag: $name = $v is outside $lo..$hi, the finger counts this cell script draws"
        }
        return $v
    }

    # Extend the channel route from x0..x1 (centres) to the nearest track
    # x on the right if it covers none; returns a track x it covers
    proc route_to_track {x0 x1} {
        set h [expr {[rules::get li.1] / 2.0}]
        set lo [expr {min($x0, $x1) - $h}]
        set hi [expr {max($x0, $x1) + $h}]
        set k [expr {int(ceil(($lo - [rules::get kit.track_x0]) / [rules::get tpl.site] - 1e-9))}]
        if {[track_x $k] > $hi + 1e-9} { route $lo [track_x $k] }
        return [track_x $k]
    }
}

namespace eval ag {
    # The x of a contact beside column i, licon.11 clear of its widest gate:
    # dir -1 left of it, +1 right
    proc beside {i dir} {
        if {$dir < 0} { return [rules::grid [expr {[column_left $i] - [contact_offset]}]] }
        return [rules::grid [expr {[column_right $i] + [contact_offset]}]]
    }
}

namespace eval ag {
    # Left and right edges of slot k after placing
    proc slot_span {k} {
        variable slot_left
        variable slot_right
        return [list [lindex $slot_left $k] [lindex $slot_right $k]]
    }
}

namespace eval ag {
    # Join a diffusion contact's li to a gate contact at (x, y) in met1: an
    # mcon in the middle of each, met1 along the diffusion contact's height,
    # then straight to the gate contact
    proc m1_link {row k side x y} {
        lassign [contact $row $k $side] net cx0 cy0 cx1 cy1
        set xc [rules::grid [expr {($cx0 + $cx1) / 2.0}]]
        set yc [rules::grid [expr {($cy0 + $cy1) / 2.0}]]
        via $xc $yc
        via $x $y
        set h [expr {[rules::get m1.1] / 2.0}]
        m1_h $yc [rules::grid [expr {min($xc, $x) - $h}]] [rules::grid [expr {max($xc, $x) + $h}]]
        m1_v $x [expr {min($y, $yc)}] [expr {max($y, $yc)}]
    }
}

namespace eval ag {
    # Join the diffusion contacts at slots of one row in met1: an mcon in
    # the middle of each, met1 along their common centre height
    proc m1_join {row slot_list} {
        if {[llength $slot_list] < 2} { error "ag: a met1 join needs two contacts or more" }
        set xs {}
        set yc {}
        foreach k $slot_list {
            lassign [contact $row $k] net cx0 cy0 cx1 cy1
            set y [rules::grid [expr {($cy0 + $cy1) / 2.0}]]
            if {$yc eq ""} {
                set yc $y
                set first $net
            } elseif {abs($y - $yc) > 1e-9} {
                error "ag: $row contacts at slots $slot_list are not at one height"
            } elseif {$net ne $first} {
                error "ag: a met1 join at $row slots $slot_list joins nets $first and $net"
            }
            set x [rules::grid [expr {($cx0 + $cx1) / 2.0}]]
            via $x $yc
            lappend xs $x
        }
        set h [expr {[rules::get m1.1] / 2.0}]
        m1_h $yc [rules::grid [expr {[tcl::mathfunc::min {*}$xs] - $h}]] [rules::grid [expr {[tcl::mathfunc::max {*}$xs] + $h}]]
    }
}

namespace eval ag {
    # Draw an mcon at (x, y) on li with its met1 pad for a wire along x:
    # m1.5 left and right, m1.4 above and below; returns the pad
    proc via_wide {x y} {
        mcon $x $y
        set c [expr {[rules::get ct.1] / 2.0}]
        set pad [list [rules::grid [expr {$x - $c - [rules::get m1.5]}]] [rules::grid [expr {$y - $c - [rules::get m1.4]}]] \
                      [rules::grid [expr {$x + $c + [rules::get m1.5]}]] [rules::grid [expr {$y + $c + [rules::get m1.4]}]]]
        rect metal1 {*}$pad
        return $pad
    }
}
