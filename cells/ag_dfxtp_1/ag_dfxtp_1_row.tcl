# ag_dfxtp_1 layout

# Keep this script's name until the schematic states the taps' ties: the
# taps make VNB one net with VGND and VPB one with VPWR, and LVS against
# the schematic as it stands fails on the bodies alone.  Renamed
# ag_dfxtp_1.tcl, tests/lef.test and the Makefile take it up.

source [file join [file dirname [info script]] .. .. layout cell.tcl]

set ln [rules::get size.ag_dfxtp_1.ln]
set lk [rules::get size.ag_dfxtp_1.ln_keep]
set lp [rules::get size.ag_dfxtp_1.lp]
set wp [rules::get size.ag_dfxtp_1.wp]
foreach {key lo hi} {nn_clock1 1 1 np_clock1 2 4 nn_clock2 1 2 np_clock2 3 8
                     nn_passm 2 2 np_passm 4 8 nn_master 1 2 np_master 4 10
                     nn_passs 2 2 np_passs 4 6 nn_out 1 3 np_out 4 12 nn_keep 1 1 np_keep 1 1} {
    set $key [ag::fingers size.ag_dfxtp_1.$key $lo $hi]
}
# Each pass block's pfets begin and end on its latch node, and master's
# and out's end on VPWR, where their gate contact sits beside them
foreach key {np_passm np_passs np_master np_out} {
    if {[set $key] % 2} { error "ag_dfxtp_1: size.ag_dfxtp_1.$key = [set $key] is odd; this script draws even counts" }
}

# Draw the flop as one row of blocks, left to right:
#   pass_m   master gate and master keeper gate: np_passm pfet columns on
#            ckp (D to m), the keeper's nfet (mk to m) under the last;
#            then two columns on ckn: the master gate's nfets (D to m),
#            the keeper's pfet (mk to m) over the first
#   mkeep    keeper inverter mb -> mk
#   master   inverter m -> mb
#   clock1   CLK -> ckn
#   clock2   ckn -> ckp
#   pass_s   slave gate and slave keeper gate, as pass_m on the other
#            phases: pfets on ckn (mb to s), two nfet columns on ckp
#   skeep    keeper inverter Q -> sk
#   out      inverter s -> Q
# Each latch keeps its own nets inside its pass block and keeper; between
# blocks only the clocks, m, mb and s run, in met1 over the inverters.
# The well and substrate taps sit between clock2 and pass_s.
set columns {}
set nslots {}
set pslots {}
set base [dict create]

# Add columns to the row; a block's first slot merges with the last slot
# of the block before it: the same net shares one contact, two nets break
# the diffusion, and "-" gives way to the other
proc merge {old new} {
    if {$old eq "-"} { return $new }
    if {$new eq "-" || $old eq $new} { return $old }
    return b:[lindex [split $old :] end]:[lindex [split $new :] 1]
}
proc add {name cols ns ps} {
    global columns nslots pslots base
    dict set base $name [llength $columns]
    if {[llength $nslots]} {
        lset nslots end [merge [lindex $nslots end] [lindex $ns 0]]
        lset pslots end [merge [lindex $pslots end] [lindex $ps 0]]
        set ns [lrange $ns 1 end]
        set ps [lrange $ps 1 end]
    }
    lappend columns {*}$cols
    lappend nslots {*}$ns
    lappend pslots {*}$ps
}

# Add an inverter block of nn nfets and np pfets on gate net g, output y:
# sources on the rails at even slots, drains on y at odd slots; mirrored,
# the output comes first
proc inverter {name l g y nn np {mirror 0}} {
    global lp wp
    set count [expr {max($nn, $np)}]
    set cols {}
    set ns {}
    set ps {}
    for {set i 0} {$i < $count} {incr i} {
        lappend cols [list $l [expr {$i < $nn ? $g : "-"}] $lp [expr {$i < $np ? $g : "-"}] $wp]
    }
    for {set k 0} {$k <= $count} {incr k} {
        lappend ns [expr {$k > $nn ? "-" : ($k % 2 ? "c:$y" : "c:VGND")}]
        lappend ps [expr {$k > $np ? "-" : ($k % 2 ? "c:$y" : "c:VPWR")}]
    }
    if {$mirror} {
        set cols [lreverse $cols]
        set ns [lreverse $ns]
        set ps [lreverse $ps]
    }
    add $name $cols $ns $ps
}

# Add a pass block: np pfet columns on clock pg, alternating out (even
# slots) and in (odd), the keeper nfet (keep to out, length lk) under the
# last of them; then two columns on clock ng with the nfets out-in-out and
# the keeper pfet (out to keep) over the first
proc pass {name pg ng np in out keep} {
    global ln lk lp wp
    set cols {}
    for {set i 0} {$i < $np} {incr i} {
        set last [expr {$i == $np - 1}]
        lappend cols [list [expr {$last ? $lk : $ln}] [expr {$last ? $pg : "-"}] $lp $pg $wp]
    }
    lappend cols [list $ln $ng $lp $ng $wp] [list $ln $ng $lp - $wp]
    set ps {}
    set ns {}
    for {set k 0} {$k <= $np} {incr k} {
        lappend ps c:[expr {$k % 2 ? $in : $out}]
        lappend ns [expr {$k == $np - 1 ? "c:$keep" : "-"}]
    }
    lset ns end c:$out
    lappend ps c:$keep -
    lappend ns c:$in c:$out
    add $name $cols $ns $ps
}

pass pass_m ckp ckn $np_passm D m mk
inverter mkeep $lk mb mk $nn_keep $np_keep 1
inverter master $ln m mb $nn_master $np_master
inverter clock1 $ln CLK ckn $nn_clock1 $np_clock1
inverter clock2 $ln ckn ckp $nn_clock2 $np_clock2
pass pass_s ckn ckp $np_passs mb s sk
inverter skeep $lk Q sk $nn_keep $np_keep 1
inverter out $ln s Q $nn_out $np_out

# Slot indices of the blocks' joins
set k_mkeep [expr {[dict get $base mkeep] + 1}]
set k_clock1 [dict get $base clock1]
set k_clock2 [dict get $base clock2]
set k_skeep [expr {[dict get $base skeep] + 1}]

# Widen the slots that hold a gate contact beside a column: its poly pad
# (licon.1, licon.8 each side) keeps poly.2 from the column across the
# slot; the slot between master and clock1 holds two such pads
set pad_poly [expr {[rules::get licon.1] + 2 * [rules::get licon.8]}]
set contact_room [rules::grid_up [expr {[rules::get poly.2] + $pad_poly}]]
set two_pads [rules::grid_up [expr {[rules::get poly.2] + 2 * $pad_poly}]]
proc widen {k w} {
    global pslots
    lset pslots $k [ag::slot_body [lindex $pslots $k]]@$w
}
widen $k_mkeep $contact_room
widen $k_clock2 $contact_room
widen $k_skeep $contact_room
widen $k_clock1 $two_pads

# Offset of a gate contact's centre from its column's edge
set pad_offset [expr {[rules::get licon.8] + [rules::get licon.1] / 2.0}]

# Put the well and substrate taps in the break between clock2's pfets and
# pass_s's, where neither row has an nfet, widened to hold them.  A cell
# this wide can't rely on the row's taps alone (LU.2, LU.3).
set sd_end [rules::get tpl.sd_end]
set k_tap [dict get $base pass_s]
if {[lindex $nslots $k_tap] ne "-" || [ag::slot_kind [lindex $pslots $k_tap]] ne "b"} {
    error "ag_dfxtp_1: the slot between clock2 and pass_s is no p break free of nfets"
}
widen $k_tap [rules::grid_up [expr {2 * $sd_end + [ag::tap_gap]}]]

ag::start ag_dfxtp_1 [ag::sites $columns $nslots $pslots]
ag::rows $columns $nslots $pslots
lassign [ag::slot_span $k_tap] s0 s1
ag::tap [expr {$s0 + $sd_end}] [expr {$s1 - $sd_end}]

# Heights of the wiring.  The channel route runs at y_chan, flush with the
# top of the high row's gate contacts' li, so an mcon at y_chan sits
# inside both; the latch nodes' combs run in li above the p row at y_top.
# met1 runs on the kit's tracks y_a and y_b over the n row, at y_chan in
# the channel and on the tracks y_ckn and y_top over the p row; a pad on
# y_a, y_b or y_chan keeps m1.2 from a wire on the next.
set c [rules::get ct.1]
set h [expr {[rules::get li.1] / 2.0}]
set y_chan [rules::grid [expr {[rules::get tpl.row_high_y1] + [rules::get li.5] - $c / 2.0}]]
set y_a [ag::track_y 1]
set y_b [ag::track_y 2]
set y_ckn [ag::track_y 5]
set y_top [ag::track_y 6]
set pitch [expr {$c / 2.0 + [rules::get m1.4] + [rules::get m1.2] + [rules::get m1.1] / 2.0}]
if {$y_b - $y_a < $pitch - 1e-9 || $y_chan - $y_b < $pitch - 1e-9} {
    error "ag_dfxtp_1: met1 at $y_a, $y_b and $y_chan is closer than a pad's m1.2"
}

# Tie every rail contact to its rail
for {set k 0} {$k <= [llength $columns]} {incr k} {
    foreach row {n p} rail {VGND VPWR} {
        set item [lindex [set ${row}slots] $k]
        if {[ag::slot_kind $item] ni {c b}} { continue }
        foreach side {0 1} {
            if {[ag::slot_kind $item] eq "c" && $side} { break }
            if {[ag::slot_net $item [expr {$side + 1}]] eq $rail} { ag::to_rail $row $k $rail $side }
        }
    }
}

# Stretch the li of a diffusion contact to cover y0..y1; returns its x
proc stretch {row k side y0 y1} {
    lassign [ag::contact $row $k $side] net cx0 cy0 cx1 cy1
    ag::li $cx0 [expr {min($y0, $cy0)}] $cx1 [expr {max($y1, $cy1)}]
    return [rules::grid [expr {($cx0 + $cx1) / 2.0}]]
}
# The same for the li of the contact to the channel route or an mcon at y
proc to_chan {row k {side 0}} {
    global y_chan h
    stretch $row $k $side [expr {$y_chan - $h}] [expr {$y_chan + $h}]
}
proc to_mcon {row k side y} {
    global c
    stretch $row $k $side [rules::grid [expr {$y - $c / 2.0}]] [rules::grid [expr {$y + $c / 2.0}]]
}
# Run li along y from x0 to x1 (centres)
proc run {y x0 x1} {
    global h
    ag::li_h $y [rules::grid [expr {min($x0, $x1) - $h}]] [rules::grid [expr {max($x0, $x1) + $h}]]
}
proc wire {y x0 x1} {
    set w [expr {[rules::get m1.1] / 2.0}]
    ag::m1_h $y [rules::grid [expr {min($x0, $x1) - $w}]] [rules::grid [expr {max($x0, $x1) + $w}]]
}

# Gather an inverter's drains on the channel route; returns its x range
proc gather {name net} {
    global base columns nslots pslots y_chan
    set names [dict keys $base]
    set i [lsearch $names $name]
    set k0 [dict get $base $name]
    set k1 [expr {$i + 1 < [llength $names] ? [dict get $base [lindex $names [expr {$i + 1}]]] : [llength $columns]}]
    set ends {}
    for {set k $k0} {$k <= $k1} {incr k} {
        foreach row {n p} {
            set item [lindex [set ${row}slots] $k]
            if {[ag::slot_kind $item] ni {c b}} { continue }
            foreach side {0 1} {
                if {[ag::slot_kind $item] eq "c" && $side} { break }
                if {[ag::slot_net $item [expr {$side + 1}]] eq $net} { lappend ends [to_chan $row $k $side] }
            }
        }
    }
    set span [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
    run $y_chan {*}$span
    return $span
}

# Contact the gate of columns c0..c1 beside column c (dir -1 left, +1
# right of it); returns the contact's x and keeps its li in last_pad
proc gate {c0 c1 c dir} {
    global pad_offset last_pad
    if {$c1 > $c0} { ag::poly_bar $c0 $c1 high }
    if {$dir < 0} {
        set x [rules::grid [expr {[ag::column_left $c] - $pad_offset}]]
    } else {
        set x [rules::grid [expr {[ag::column_right $c] + $pad_offset}]]
    }
    set last_pad [ag::gate_contact $c $x high]
    return $x
}

# Wire a pass block: in on the channel route from the pfets' odd slots,
# out on a comb above the p row from their even slots, tied down to the
# nfets at the last pfet slot; the keeper node keep above the p row from
# the keeper pfet to the keeper inverter's, and in met1 on y_b from the
# keeper nfet; the middle nfet slot (in) in met1 on y_chan back to the
# channel route; the nfets' out in met1 on y_a.  Returns the x of the
# first and last in contacts and of the out nfet contact that y_a leaves
# from.
proc pass_wire {name np} {
    global base y_chan y_top y_a y_b h
    set b [dict get $base $name]
    set q0 $b
    set qn [expr {$b + $np}]
    set r1 [expr {$qn + 1}]
    set r2 [expr {$qn + 2}]
    # Gather in on the channel route and out on the comb
    set ins {}
    set outs {}
    for {set k $q0} {$k <= $qn} {incr k} {
        if {($k - $q0) % 2} {
            lappend ins [to_chan p $k]
        } else {
            set side [expr {[ag::slot_kind [lindex $::pslots $k]] eq "b"}]
            lappend outs [stretch p $k $side [expr {$y_top - $h}] [expr {$y_top + $h}]]
        }
    }
    run $y_chan [lindex $ins 0] [lindex $ins end]
    run $y_top [lindex $outs 0] [lindex $outs end]
    # Tie out of the nfets to the comb at the last pfet slot
    ag::strap $qn
    # Join keep above the p row and down the keeper inverter's drains
    set xk [stretch p $r1 0 [expr {$y_top - $h}] [expr {$y_top + $h}]]
    set xs [stretch p $r2 0 [expr {$y_top - $h}] [expr {$y_top + $h}]]
    run $y_top $xk $xs
    lassign [ag::contact n $r2 1] net nx0 ny0 nx1 ny1
    lassign [ag::contact p $r2 0] net px0 py0 px1 py1
    ag::li [expr {min($nx0, $px0)}] $ny0 [expr {max($nx1, $px1)}] $py1
    # Join the keeper nfet's keep to the keeper inverter in met1 on y_b
    set xn [to_mcon n [expr {$qn - 1}] 0 $y_b]
    ag::via_wide $xn $y_b
    set xd [rules::grid [expr {($nx0 + $nx1) / 2.0}]]
    ag::via_wide $xd $y_b
    wire $y_b $xn $xd
    # Join the middle nfet slot to the channel route in met1 on y_chan
    set xi [to_chan n $r1]
    ag::via_wide $xi $y_chan
    ag::via_wide [lindex $ins end] $y_chan
    wire $y_chan [lindex $ins end] $xi
    # Put out of both nfet ends on y_a
    set xo0 [ag::contact_centre n $qn]
    set xo1 [ag::contact_centre n $r2 0]
    ag::via_wide $xo0 $y_a
    ag::via_wide $xo1 $y_a
    wire $y_a $xo0 $xo1
    return [list [lindex $ins 0] [lindex $ins end] $xo0]
}

lassign [pass_wire pass_m $np_passm] m_in0 m_in1 m_out
lassign [pass_wire pass_s $np_passs] s_in0 s_in1 s_out

# Gather each inverter's output on its channel route; pass_wire has
# joined the keepers' outputs
foreach {name net} {master mb clock1 ckn clock2 ckp out Q} {
    set route($name) [gather $name $net]
}

# Contact the gates: pass_m's pfets left of the first, its nfet pair
# right of the second; mkeep, master, skeep and out right of their last
# column; clock1 and clock2 left of their first, clock2's ckn run on over
# pass_s's pfets and its keeper nfet; pass_s's nfet pair right of the
# second
set b [dict get $base pass_m]
set x_ckp_m [gate $b [expr {$b + $np_passm - 1}] $b -1]
set x_ckn_m [gate [expr {$b + $np_passm}] [expr {$b + $np_passm + 1}] [expr {$b + $np_passm + 1}] 1]
set b [dict get $base pass_s]
set x_ckp_s [gate [expr {$b + $np_passs}] [expr {$b + $np_passs + 1}] [expr {$b + $np_passs + 1}] 1]
foreach {name count} [list mkeep 1 master [expr {max($nn_master, $np_master)}] \
                          skeep 1 out [expr {max($nn_out, $np_out)}]] {
    set c0 [dict get $base $name]
    set c1 [expr {$c0 + $count - 1}]
    set x_gate($name) [gate $c0 $c1 $c1 1]
}
set c0 [dict get $base clock1]
set x_gate(clock1) [gate $c0 [expr {$c0 + $np_clock1 - 1}] $c0 -1]
# Widen CLK's contact li to the first track x where an mcon's pad keeps
# m1.2 from the pad on master's gate contact
set pad_half [expr {$c / 2.0 + [rules::get m1.5]}]
set lo [expr {$x_gate(master) + 2 * $pad_half + [rules::get m1.2]}]
set x_clk [ag::track_x [expr {int(ceil(($lo - [rules::get kit.track_x0]) / [rules::get tpl.site] - 1e-9))}]]
lassign $last_pad px0 py0 px1 py1
if {$x_clk + $h + [rules::get li.3] > [ag::contact_centre p [expr {$c0 + 1}]] - $h + 1e-9} {
    error "ag_dfxtp_1: CLK's track x $x_clk is too close to clock1's first drain"
}
ag::li [expr {min($px0, $x_clk - $h)}] $py0 [expr {max($px1, $x_clk + $h)}] $py1
set c0 [dict get $base clock2]
set x_gate(clock2) [gate $c0 [expr {[dict get $base pass_s] + $np_passs - 1}] $c0 -1]

# Run master's route on to mkeep's gate contact, out's to skeep's and
# clock1's to clock2's
run $y_chan [lindex $route(master) 0] $x_gate(mkeep)
run $y_chan [lindex $route(out) 0] $x_gate(skeep)
run $y_chan [lindex $route(clock1) 0] $x_gate(clock2)

# Stretch a gate contact's li at x down to an mcon at y and put one there
proc gate_down {x y} {
    global c
    ag::li [rules::grid [expr {$x - $c / 2.0}]] [rules::grid [expr {$y - $c / 2.0}]] \
           [rules::grid [expr {$x + $c / 2.0}]] [rules::get tpl.row_high_pad_y0]
    ag::via_wide $x $y
}

# Run s on y_a from pass_s's nfets to out's gate contact
gate_down $x_gate(out) $y_a
wire $y_a $s_out $x_gate(out)

# Run m on y_a from pass_m's nfets past mkeep's drains, then up to y_b
# and on to master's gate contact: y_a carries mb over master and the
# clocks, and CLK's track crossing needs y_chan free
set b [dict get $base pass_m]
lassign [ag::contact n [expr {$b + $np_passm + 2}] 1] net nx0 ny0 nx1 ny1
set x [rules::grid_up [expr {$nx1 + [rules::get m1.5] + [rules::get m1.2] + [rules::get m1.1] / 2.0}]]
wire $y_a $m_out $x
ag::m1_v $x [expr {$y_a - [rules::get m1.1] / 2.0}] [expr {$y_b + [rules::get m1.1] / 2.0}]
wire $y_b $x $x_gate(master)
gate_down $x_gate(master) $y_b

# Run ckn from clock2's gate contact up to y_ckn and along it to pass_m's
# nfet pair, down to its gate contact
foreach xc [list $x_gate(clock2) $x_ckn_m] {
    ag::via $xc $y_chan
    ag::m1_v $xc $y_chan $y_ckn
}
wire $y_ckn $x_ckn_m $x_gate(clock2)

# Run ckp from clock2's route up to y_top, then along it to pass_m's
# pfets and pass_s's nfet pair, down to each gate contact
set b [dict get $base clock2]
set x [ag::contact_centre p [expr {$b + 3}]]
foreach xc [list $x $x_ckp_m $x_ckp_s] {
    ag::via $xc $y_chan
    ag::m1_v $xc $y_chan $y_top
}
wire $y_top $x_ckp_m $x_ckp_s

# Run mb on y_a from master's route to pass_s's channel route, each
# stretched down past the n row where it has no nfet
set b [dict get $base master]
set k [expr {$b + $nn_master + 1 + $nn_master % 2}]
set x0 [ag::contact_centre p $k]
set x1 $s_in0
foreach x [list $x0 $x1] {
    ag::li [rules::grid [expr {$x - $h}]] [rules::grid [expr {$y_a - $c / 2.0}]] \
           [rules::grid [expr {$x + $h}]] [expr {$y_chan + $h}]
    ag::via_wide $x $y_a
}
wire $y_a $x0 $x1

# Label the pins: CLK on its gate contact, D on pass_m's channel route
# between its first two contacts, Q on out's route
ag::pin CLK input $x_clk [ag::track_y 3]
ag::pin D input [rules::grid [expr {($m_in0 + [ag::contact_centre p [expr {[dict get $base pass_m] + 3}]]) / 2.0}]] $y_chan
set b [dict get $base out]
ag::pin Q output [rules::grid [expr {([ag::contact_centre p [expr {$b + 1}]] + [ag::contact_centre p [expr {$b + 3}]]) / 2.0}]] $y_chan

ag::port_order {CLK D VGND VPWR Q}
ag::write [lindex $argv end]
quit -noprompt
