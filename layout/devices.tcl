# Device procs

namespace eval ag {
    variable column_x0 {}
    variable column_x1 {}
    variable slot_centres {}
    variable columns {}
    variable nslots {}
    variable pslots {}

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

    # Width that a slot needs in one row, between two gates or at an end
    proc slot_width {item end} {
        switch -- [slot_kind $item] {
            c { set w [expr {$end ? [rules::get tpl.sd_end] : [rules::get tpl.sd_mid]}] }
            s { set w [rules::get tpl.sd_gap] }
            b { set w [expr {2*[rules::get tpl.sd_end] + [rules::get difftap.3]}] }
            - { set w [rules::get poly.2] }
        }
        return [expr {max($w, [slot_min $item])}]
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
    #   c:NET        a contacted source/drain on net NET
    #   s            a shared, uncontacted diffusion between two series gates
    #   b:LEFT:RIGHT a break: the diffusion ends contacted on net LEFT and
    #                restarts contacted on net RIGHT
    #   -            no diffusion (only beside a column with no device there)
    # A slot may end in @W, a least width in um that the cell script derives
    # from the rule table (room for a wire beside a contact, say).  Columns
    # are placed left to right from the template's edge keep-out;
    # ag::column_x and ag::slot_x give positions afterwards.
    proc rows {column_list nslot_list pslot_list} {
        variable width
        variable column_x0
        variable column_x1
        variable slot_centres
        variable columns
        variable nslots
        variable pslots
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
        set nslots $nslot_list
        set pslots $pslot_list
        # Start the first gate at the gate keep-out and the first diffusion
        # at the diffusion keep-out
        set end0 [expr {max([slot_width [lindex $nslots 0] 1], [slot_width [lindex $pslots 0] 1])}]
        set x [rules::grid_up [expr {max([rules::get tpl.gate_edge], [rules::get tpl.diff_edge] + $end0)}]]
        set column_x0 {}
        set column_x1 {}
        set offset [contact_offset]
        set slot_centres [list [rules::grid [expr {$x - $offset}]]]
        # Place each column, then the slot to its right
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $columns $i] ln gn lp gp wp
            set L [expr {max($gn eq "-" ? 0 : $ln, $gp eq "-" ? 0 : $lp)}]
            lappend column_x0 $x
            set x [rules::grid [expr {$x + $L}]]
            lappend column_x1 $x
            if {$i < $n - 1} {
                set w [expr {max([slot_width [lindex $nslots $i+1] 0], [slot_width [lindex $pslots $i+1] 0])}]
                lappend slot_centres [rules::grid [expr {$x + $w/2.0}]]
                set x [rules::grid_up [expr {$x + $w}]]
            }
        }
        set end1 [expr {max([slot_width [lindex $nslots end] 1], [slot_width [lindex $pslots end] 1])}]
        lappend slot_centres [rules::grid [expr {$x + $offset}]]
        set need [expr {max($x + [rules::get tpl.gate_edge], $x + $end1 + [rules::get tpl.diff_edge])}]
        if {$need > $width + 1e-9} {
            error "ag: the devices need [format %.3f $need] um, the cell is $width um wide"
        }
        draw_row n
        draw_row p
        draw_poly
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
    proc slot_x {i} { variable slot_centres; return [lindex $slot_centres $i] }
    # The contact beside break slot k: side 0 left (net LEFT), 1 right
    proc break_x {k side} {
        if {$side == 0} {
            return [rules::grid [expr {[column_right [expr {$k-1}]] + [contact_offset]}]]
        }
        return [rules::grid [expr {[column_left $k] - [contact_offset]}]]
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
        variable nslots
        variable pslots
        set slots [expr {$row eq "n" ? $nslots : $pslots}]
        set fet  [expr {$row eq "n" ? "nfetlvt" : "pfet"}]
        set diff [expr {$row eq "n" ? "ndiff" : "pdiff"}]
        set cont [expr {$row eq "n" ? "ndiffc" : "pdiffc"}]
        set offset [contact_offset]
        set n [llength $columns]
        for {set i 0} {$i < $n} {incr i} {
            set column [lindex $columns $i]
            set g [expr {$row eq "n" ? [lindex $column 1] : [lindex $column 3]}]
            if {$g eq "-"} { continue }
            set L [expr {$row eq "n" ? [lindex $column 0] : [lindex $column 2]}]
            set xc [column_x $i]
            set gx0 [rules::grid [expr {$xc - $L/2.0}]]
            set gx1 [rules::grid [expr {$gx0 + $L}]]
            lassign [band $row $i] y0 y1
            check_gate $gx0 $gx1
            rect $fet $gx0 $y0 $gx1 $y1
            # Draw the diffusion left and right of the gate
            foreach side {0 1} {
                set k [expr {$i + $side}]
                set item [lindex $slots $k]
                set kind [slot_kind $item]
                if {$kind eq "-"} { error "ag: $row gate in column $i has no diffusion on side $side" }
                set end [expr {$k == 0 || $k == $n || $kind eq "b"}]
                # Put a contact at the slot's centre between two gates, or
                # beside the column (its widest gate) at an end or a break
                if {$side == 0} {
                    set cx [expr {$end ? [column_left $i] - $offset : [slot_x $k]}]
                    set xe [expr {$end ? $cx - [rules::get licon.1]/2.0 - [rules::get licon.5a] : [column_right [expr {$i-1}]]}]
                    set xe [expr {min($xe, $gx0 - [rules::get poly.7])}]
                    rect $diff [rules::grid $xe] $y0 $gx0 $y1
                } else {
                    set cx [expr {$end ? [column_right $i] + $offset : [slot_x $k]}]
                    set xe [expr {$end ? $cx + [rules::get licon.1]/2.0 + [rules::get licon.5a] : [column_left [expr {$i+1}]]}]
                    set xe [expr {$end ? max($xe, $gx1 + [rules::get poly.7]) : $xe}]
                    rect $diff $gx1 $y0 [rules::grid $xe] $y1
                }
                if {$kind eq "c" || $kind eq "b"} {
                    set net [slot_net $item [expr {$kind eq "b" ? 2 - $side : 1}]]
                    diff_contact $row $cont [rules::grid $cx] $y0 $y1 $net
                }
            }
        }
    }

    # Draw a column of diffusion contacts centred at x across the band
    # y0..y1, with li over them (li.5 lengthwise)
    proc diff_contact {row cont x y0 y1 net} {
        variable contacts
        set c [rules::get licon.1]
        set s [rules::get licon.2]
        set e [rules::get licon.5c]
        set li5 [rules::get li.5]
        set span [expr {$y1 - $y0 - 2*$e}]
        set k [expr {int(floor(($span + $s) / ($c + $s) + 1e-9))}]
        if {$k < 1} { error "ag: band $y0..$y1 holds no contact" }
        set used [expr {$k*$c + ($k-1)*$s}]
        set yb [rules::grid [expr {($y0 + $y1 - $used) / 2.0}]]
        # Keep the li clear of the gate contacts' li in the channel
        if {$row eq "p" && $yb - $li5 < [rules::get tpl.pli_y0] - 1e-9} {
            set yb [rules::grid [expr {[rules::get tpl.pli_y0] + $li5}]]
            set k [expr {int(floor(($y1 - $e - $yb + $s) / ($c + $s) + 1e-9))}]
        }
        if {$row eq "n" && $yb + $used + $li5 > [rules::get tpl.nli_y1] + 1e-9} {
            set k [expr {int(floor(([rules::get tpl.nli_y1] - $li5 - $y0 - $e + $s) / ($c + $s) + 1e-9))}]
            set used [expr {$k*$c + ($k-1)*$s}]
            set yb [rules::grid [expr {[rules::get tpl.nli_y1] - $li5 - $used}]]
        }
        if {$k < 1} { error "ag: band $y0..$y1 holds no contact clear of the channel" }
        set used [expr {$k*$c + ($k-1)*$s}]
        set x0 [rules::grid [expr {$x - $c/2.0}]]
        for {set j 0} {$j < $k} {incr j} {
            set yy [rules::grid [expr {$yb + $j*($c + $s)}]]
            rect $cont $x0 $yy [expr {$x0 + $c}] [expr {$yy + $c}]
        }
        set ytop [rules::grid [expr {$yb + $used}]]
        rect locali $x0 [expr {$yb - $li5}] [expr {$x0 + $c}] [expr {$ytop + $li5}]
        lappend contacts($row,$x) [list $net $x0 [expr {$yb - $li5}] [expr {$x0 + $c}] [expr {$ytop + $li5}]]
    }
    variable contacts
    array set contacts {}

    # Draw each column's poly stripe over its devices with end caps
    # (poly.8); where the n and p gates differ in length the stripe steps
    # inside the contact channel, away from either diffusion
    proc draw_poly {} {
        variable columns
        set n [llength $columns]
        set ymid [rules::get tpl.pc_y0]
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

    # Draw a gate contact for column i in the template's contact channel,
    # centred at x (um): poly from the column to the contact, li over the
    # contact with li.5 above and below.  Returns the li pad {x0 y0 x1 y1}.
    proc gate_contact {i x} {
        variable columns
        lassign [lindex $columns $i] ln gn lp gp wp
        set c [rules::get licon.1]
        set y0 [rules::get tpl.pc_y0]
        set y1 [rules::get tpl.pc_y1]
        set x0 [rules::grid [expr {$x - $c/2.0}]]
        set x1 [expr {$x0 + $c}]
        # Draw the poly pad: licon.8a lengthwise (x), licon.8 across (y)
        set px0 [expr {$x0 - [rules::get licon.8a]}]
        set px1 [expr {$x1 + [rules::get licon.8a]}]
        set py0 [expr {$y0 - [rules::get licon.8]}]
        set py1 [expr {$y1 + [rules::get licon.8]}]
        rect poly $px0 $py0 $px1 $py1
        # Join the pad to the column's stripe
        set L [expr {max($gn eq "-" ? 0 : $ln, $gp eq "-" ? 0 : $lp)}]
        set cx0 [rules::grid [expr {[column_x $i] - $L/2.0}]]
        set cx1 [rules::grid [expr {$cx0 + $L}]]
        rect poly [expr {min($cx0, $px0)}] $py0 [expr {max($cx1, $px1)}] $py1
        if {$gn eq "-" || $gp eq "-"} {
            # Reach the pad from a column with one device
            set Lx [expr {$gn eq "-" ? $lp : $ln}]
            set sx0 [rules::grid [expr {[column_x $i] - $Lx/2.0}]]
            if {$gn eq "-"} {
                rect poly $sx0 $py0 [expr {$sx0 + $Lx}] [rules::get tpl.pfet_y0]
            } else {
                rect poly $sx0 [rules::get tpl.nfet_y1] [expr {$sx0 + $Lx}] $py1
            }
        }
        rect polycont $x0 $y0 $x1 $y1
        set pad [list $x0 [expr {$y0 - [rules::get li.5]}] $x1 [expr {$y1 + [rules::get li.5]}]]
        rect locali {*}$pad
        return $pad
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

    # The li of the contact column of a row at x: {net x0 y0 x1 y1}
    proc contact_at {row x} {
        variable contacts
        if {![info exists contacts($row,$x)]} { error "ag: no $row contact at x=$x" }
        return [lindex $contacts($row,$x) 0]
    }

    # Join the n and p contact columns at x with li (an output or inner node)
    proc strap {x} {
        lassign [contact_at n $x] nn nx0 ny0 nx1 ny1
        lassign [contact_at p $x] pn px0 py0 px1 py1
        if {$nn ne $pn} { error "ag: strap at x=$x joins nets $nn and $pn" }
        li [expr {min($nx0, $px0)}] $ny0 [expr {max($nx1, $px1)}] $py1
    }

    # Run li from a diffusion contact column to a rail
    proc to_rail {row x rail} {
        lassign [contact_at $row $x] net cx0 cy0 cx1 cy1
        if {$rail eq "VGND"} {
            li $cx0 0 $cx1 $cy1
        } else {
            li $cx0 $cy0 $cx1 [rules::get tpl.height]
        }
    }
}
