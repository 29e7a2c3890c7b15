# ag_xor2_1 layout

source [file join [file dirname [info script]] .. .. layout cell.tcl]

set ln [rules::get size.ag_xor2_1.ln]
set lp [rules::get size.ag_xor2_1.lp]
set wp [rules::get size.ag_xor2_1.wp]
set np_mid  [ag::fingers size.ag_xor2_1.np_mid 1 3]
set np_side [ag::fingers size.ag_xor2_1.np_side 1 3]
set np_out  [ag::fingers size.ag_xor2_1.np_out 1 3]

# Draw X = A ^ B as four nand2 blocks, left to right:
#   side_a = !(mid & A), mid = !(A & B), side_b = !(B & mid), X = !(side_b & side_a)
# A block of np fingers per input is np columns of its first input, then
# np of its second; its series nfets sit under the two middle columns.
# The pfet row runs unbroken (VPWR at even slots, the block's output at
# odd ones), so the A columns of side_a and mid meet, and so do the B
# columns of mid and side_b.
set blocks [list \
    [list side_a $np_side mid A side_a first] \
    [list mid $np_mid A B mid second] \
    [list side_b $np_side B mid side_b first] \
    [list out $np_out side_b side_a X second]]
set columns {}
set base {}
foreach block $blocks {
    lassign $block name np in1 in2 out near
    lappend base [llength $columns]
    for {set i 0} {$i < 2 * $np} {incr i} {
        set gate [expr {$i < $np ? $in1 : $in2}]
        set series [expr {$i == $np - 1 || $i == $np}]
        lappend columns [list $ln [expr {$series ? $gate : "-"}] $lp $gate $wp]
    }
}
set count [llength $columns]

# Put each block's series pair in the n row, the output beside the input
# named by "near" (first or second); two blocks that meet on one slot
# share it when both put VGND there, else the diffusion breaks
set nslots [lrepeat [expr {$count + 1}] -]
proc put {k net} {
    global nslots
    set item [lindex $nslots $k]
    if {$item eq "-"} {
        lset nslots $k c:$net
    } elseif {[lindex [split $item :] 1] ne $net} {
        lset nslots $k b:[lindex [split $item :] 1]:$net
    }
}
set output_slot {}
foreach block $blocks b $base {
    lassign $block name np in1 in2 out near
    set k [expr {$b + $np}]
    lset nslots $k s
    if {$near eq "first"} {
        put [expr {$k - 1}] $out
        put [expr {$k + 1}] VGND
        lappend output_slot [expr {$k - 1}]
    } else {
        put [expr {$k - 1}] VGND
        put [expr {$k + 1}] $out
        lappend output_slot [expr {$k + 1}]
    }
}
set pslots {}
for {set k 0} {$k <= $count} {incr k} {
    if {$k % 2 == 0} { lappend pslots c:VPWR; continue }
    foreach block $blocks b $base {
        lassign $block name np in1 in2 out
        if {$k > $b && $k < $b + 2 * $np} { lappend pslots c:$out }
    }
}
# Widen the slot left of X's first column to hold side_b's gate contact:
# its poly pad (licon.1, licon.8 each side) keeps poly.2 from mid's column
set first_out [lindex $base 3]
set contact_room [rules::grid_up [expr {[rules::get poly.2] + 2 * [rules::get licon.8] + [rules::get licon.1]}]]
lset pslots $first_out [lindex $pslots $first_out]@$contact_room

# Widen the slot where A or B is contacted until a track x fits the pin's
# li between the two routes beside it, li.3 clear of both
set clear [expr {[rules::get li.1] + [rules::get li.3]}]
foreach k [list [lindex $base 1] [lindex $base 2]] {
    ag::place $columns $nslots $pslots
    set lo [expr {[ag::slot_x [expr {$k - 1}]] + $clear}]
    set hi [expr {[ag::slot_x [expr {$k + 1}]] - $clear}]
    set t [ag::track_x [expr {int(ceil(($lo - [rules::get kit.track_x0]) / [rules::get tpl.site] - 1e-9))}]]
    if {$t > $hi + 1e-9} {
        lassign [ag::slot_span $k] x0 x1
        lset pslots $k [ag::slot_body [lindex $pslots $k]]@[rules::grid_up [expr {$x1 - $x0 + $t - $hi}]]
    }
}

ag::start ag_xor2_1 [ag::sites $columns $nslots $pslots]
ag::rows $columns $nslots $pslots

set h [expr {[rules::get li.1] / 2.0}]
set route_top [expr {[rules::get tpl.route_y] + $h}]
set ymid [expr {([rules::get tpl.row_high_y0] + [rules::get tpl.row_high_y1]) / 2.0}]

# Tie the sources to the rails
for {set k 0} {$k <= $count} {incr k} {
    set item [lindex $nslots $k]
    foreach side {0 1} {
        if {[ag::slot_kind $item] in {c b} && [ag::slot_net $item [expr {$side + 1}]] eq "VGND"} {
            ag::to_rail n $k VGND $side
        }
    }
    if {$k % 2 == 0} { ag::to_rail p $k VPWR }
}

# Gather each block's pfet drains on the channel route; the nfet drain
# joins it from below, or at a block's edge (where the gate contacts sit)
# first crosses its gate to the shared diffusion.  Returns the x range.
proc gather {b np k} {
    global nslots route_top
    set side [expr {[ag::slot_kind [lindex $nslots $k]] eq "b" ? ($k > $b + $np) ? 0 : 1 : 0}]
    set ends {}
    for {set j [expr {$b + 1}]} {$j < $b + 2 * $np} {incr j 2} { lappend ends [ag::to_route p $j] }
    if {$k > $b && $k < $b + 2 * $np} {
        lappend ends [ag::to_route n $k $side]
    } else {
        set x [ag::jog n $k [expr {$k == $b ? 1 : -1}] $side]
        lassign [ag::contact n $k $side] net cx0 cy0 cx1 cy1
        ag::li_v $x $cy0 $route_top
        lappend ends $x
    }
    set x0 [tcl::mathfunc::min {*}$ends]
    set x1 [tcl::mathfunc::max {*}$ends]
    ag::route $x0 $x1
    return [list $x0 $x1]
}
set spans {}
foreach block $blocks b $base k $output_slot {
    lappend spans [gather $b [lindex $block 1] $k]
}
lassign $spans span_side_a span_mid span_side_b span_out

# Pick a track x for a pin's li between two routes, li.3 clear of both,
# nearest to x
proc pick_track {lo hi x} {
    set best {}
    for {set k 0} {[ag::track_x $k] <= $hi + 1e-9} {incr k} {
        set t [ag::track_x $k]
        if {$t < $lo - 1e-9} { continue }
        if {$best eq "" || abs($t - $x) < abs($best - $x)} { set best $t }
    }
    if {$best eq ""} { error "ag_xor2_1: no track between $lo and $hi for a pin" }
    return $best
}
set half_li5 [expr {[rules::get li.5] / 2.0}]

# Join the A columns of side_a and mid, and the B columns of mid and
# side_b; contact each input on a track between the routes of the two
# blocks it spans
foreach {name first last left right k} [list \
    A [expr {[lindex $base 0] + $np_side}] [expr {[lindex $base 1] + $np_mid - 1}] $span_side_a $span_mid [lindex $base 1] \
    B [expr {[lindex $base 1] + $np_mid}] [expr {[lindex $base 2] + $np_side - 1}] $span_mid $span_side_b [lindex $base 2]] {
    ag::poly_bar $first $last high
    set x [pick_track [expr {[lindex $left 1] + $clear}] [expr {[lindex $right 0] - $clear}] [ag::slot_x $k]]
    set pad [ag::gate_contact $k $x high]
    ag::pin $name input $x [expr {[lindex $pad 3] - $half_li5}]
}

# Join X's side_b columns, contact them left of the first and run side_b's
# route on to that contact
if {$np_out > 1} { ag::poly_bar $first_out [expr {$first_out + $np_out - 1}] high }
set x_side_b [rules::grid [expr {[ag::column_left $first_out] - [rules::get licon.8] - [rules::get licon.1] / 2.0}]]
ag::gate_contact $first_out $x_side_b high
ag::route [lindex $span_side_b 0] $x_side_b

# Join X's side_a columns and contact them right of the last
set last [expr {$count - 1}]
if {$np_out > 1} { ag::poly_bar [expr {$first_out + $np_out}] $last high }
set x_side_a [ag::beside $last 1]
ag::gate_contact $last $x_side_a high

# Join mid's columns in side_a and side_b above the p row, and contact them
# left of the first column
set mid_columns {}
for {set i 0} {$i < $np_side} {incr i} {
    lappend mid_columns $i [expr {[lindex $base 2] + $np_side + $i}]
}
ag::poly_track $mid_columns
set x_mid [ag::beside 0 -1]
ag::gate_contact 0 $x_mid high

# Join side_a's drains to X's side_a contact in met1: li cannot pass the A
# and B contacts and the mid and side_b routes in the channel.  The met1
# runs over the p row from side_a's first pfet drain, clear of the pins'
# track y.
ag::m1_link p [expr {[lindex $base 0] + 1}] 0 $x_side_a $ymid

# Join mid's nfet drain to its gate contact in met1, for the same reason;
# this met1 runs over the n row
ag::m1_link n [lindex $output_slot 1] 0 $x_mid $ymid

# Pin X on a track of its route, clear of side_b's contact and of the met1
# down to side_a's contact
set m1_clear [expr {[rules::get ct.1] / 2.0 + [rules::get m1.4] + [rules::get m1.2] + [rules::get ct.1] / 2.0 + [rules::get m1.4]}]
set xx [pick_track [expr {$x_side_b + $clear}] [expr {$x_side_a - max($clear, $m1_clear)}] [lindex $span_out 0]]
ag::route [lindex $span_out 0] $xx
ag::route [lindex $span_out 1] $xx
ag::pin X output $xx [rules::get tpl.route_y]

ag::port_order {A B VGND VNB VPB VPWR X}
ag::write [lindex $argv end]
quit -noprompt
