# ag_xor2_1 layout

source [file join [file dirname [info script]] .. .. layout cell.tcl]

ag::start ag_xor2_1 10
set ln [rules::get size.ag_xor2_1.ln]
set lp [rules::get size.ag_xor2_1.lp]
set wp_nor [rules::get size.ag_xor2_1.wp_nor]
set wp_aoi [rules::get size.ag_xor2_1.wp_aoi]
set h [expr {[rules::get li.1] / 2.0}]
set half_li5 [expr {[rules::get li.5] / 2.0}]
set offset [ag::contact_offset]
# Size the break slot for the n VGND contact at its centre and, beside each
# contact of the break, a vertical li strip: li.1 and li.3 each side
set break_width [rules::grid_up [expr {2 * ($offset + [rules::get li.1] + [rules::get li.3])}]]
# Size a slot that holds a gate contact between two columns: the contact's
# poly pad (licon.1 and licon.8a each side) and poly.2 to either column
set contact_width [rules::grid_up [expr {2 * [rules::get poly.2] + 2 * [rules::get licon.8a] + [rules::get licon.1]}]]

# Draw X = A ^ B as a nor2 (inner net inor) and an a21oi,
# X = !((A & B) | inor), in columns B A | I A B: one diffusion in the n row
# and a break in the p row
#   n: VGND -B- inor -A- VGND -I- X -A- na -B- VGND
#   p: VPWR -B- pn -A- inor | X -I- pa -A- VPWR -B- pa
ag::rows [list [list $ln B $lp B $wp_nor] [list $ln A $lp A $wp_nor] [list $ln I $lp I $wp_aoi] \
               [list $ln A $lp A $wp_aoi] [list $ln B $lp B $wp_aoi]] \
    [list c:VGND c:inor@$contact_width c:VGND@$break_width c:X s@$contact_width c:VGND] \
    [list c:VPWR s@$contact_width b:inor:X@$break_width c:pa c:VPWR@$contact_width c:pa]

foreach k {0 2 5} { ag::to_rail n [ag::slot_x $k] VGND }
foreach k {0 4}   { ag::to_rail p [ag::slot_x $k] VPWR }

# Run inor from the n contact right along its li's foot to the break's left
# contact, then up through the channel (over I's gate contact) to the p
# contact
set x_inor [ag::break_x 2 0]
lassign [ag::contact_at n [ag::slot_x 1]] net nx0 ny0 nx1 ny1
lassign [ag::contact_at p $x_inor] net px0 py0 px1 py1
ag::li $nx0 $ny0 [expr {$x_inor + $h}] [expr {$ny0 + [rules::get li.1]}]
ag::li [expr {$x_inor - $h}] $ny0 [expr {$x_inor + $h}] $py1
# Contact gate I left in the channel, poly.2 from A's column, and join it to
# the inor strip by li
set x_contact_i [rules::grid_up [expr {[ag::column_right 1] + [rules::get poly.2] + [rules::get licon.8a] + [rules::get licon.1] / 2.0}]]
set padI [ag::gate_contact 2 $x_contact_i]
ag::li [expr {$x_inor - $h}] [lindex $padI 1] [lindex $padI 2] [lindex $padI 3]

# Run X from the break's right contact down into the channel, right over
# I's column and down to the n contact right of I
set x_break [ag::break_x 2 1]
set x_drain [ag::slot_x 3]
set yx [ag::track_y 3]
lassign [ag::contact_at p $x_break] net px0 py0 px1 py1
lassign [ag::contact_at n $x_drain] net nx0 ny0 nx1 ny1
ag::li [expr {$x_break - $h}] [expr {$yx - $h}] [expr {$x_break + $h}] $py1
ag::li [expr {$x_break - $h}] [expr {$yx - $h}] [expr {$x_drain + $h}] [expr {$yx + $h}]
ag::li [expr {$x_drain - $h}] $ny0 [expr {$x_drain + $h}] [expr {$yx + $h}]
ag::pin X output [rules::grid [expr {($x_break + $x_drain) / 2.0}]] $yx

# Join the two pa contacts either side of the VPWR strap in met1, at the
# height of their upper contact
lassign [ag::contact_at p [ag::slot_x 3]] net ax0 ay0 ax1 ay1
set ypa [rules::grid [expr {$ay1 - [rules::get li.5] - [rules::get licon.1] / 2.0}]]
set v1 [ag::via [ag::slot_x 3] $ypa]
set v2 [ag::via [ag::slot_x 5] $ypa]
ag::m1 [lindex $v1 0] [lindex $v1 1] [lindex $v2 2] [lindex $v2 3]

# Contact B at slots 0 and 5, A at slots 1 and 4
set ypc [expr {([rules::get tpl.pc_y0] + [rules::get tpl.pc_y1]) / 2.0}]
set padB0 [ag::gate_contact 0 [ag::slot_x 0]]
set padA1 [ag::gate_contact 1 [ag::slot_x 1]]
set padA3 [ag::gate_contact 3 [ag::slot_x 4]]
set padB4 [ag::gate_contact 4 [ag::slot_x 5]]
# Join the two A contacts by met1 along the channel
set a1 [ag::via [ag::slot_x 1] $ypc]
set a3 [ag::via [ag::slot_x 4] $ypc]
ag::m1 [lindex $a1 0] [lindex $a1 1] [lindex $a3 2] [lindex $a3 3]
# Join the two B contacts by met1 down from each and along the n row
set b0 [ag::via [ag::slot_x 0] $ypc]
set b4 [ag::via [ag::slot_x 5] $ypc]
set yb [rules::grid_up [expr {[rules::get kit.rail_m1_half] + [rules::get m1.2] + [rules::get m1.1] / 2.0}]]
ag::m1_v [ag::slot_x 0] [expr {$yb - [rules::get m1.1] / 2.0}] [lindex $b0 3]
ag::m1_v [ag::slot_x 5] [expr {$yb - [rules::get m1.1] / 2.0}] [lindex $b4 3]
ag::m1_h $yb [rules::grid [expr {[ag::slot_x 0] - [rules::get m1.1] / 2.0}]] [rules::grid [expr {[ag::slot_x 5] + [rules::get m1.1] / 2.0}]]
ag::pin A input [ag::slot_x 1] [expr {[lindex $padA1 3] - $half_li5}]
ag::pin B input [ag::slot_x 0] [expr {[lindex $padB0 3] - $half_li5}]

ag::port_order {A B VGND VNB VPB VPWR X}
ag::write [lindex $argv end]
quit -noprompt
