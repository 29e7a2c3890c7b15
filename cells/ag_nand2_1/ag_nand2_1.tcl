# ag_nand2_1 layout

source [file join [file dirname [info script]] .. .. layout cell.tcl]

ag::start ag_nand2_1 4
set ln [rules::get size.ag_nand2_1.ln]
set lp [rules::get size.ag_nand2_1.lp]
set wp [rules::get size.ag_nand2_1.wp]
# Draw columns B then A for Y = !(A & B): n row VGND -B- n1 -A- Y (A next
# to the output), p row VPWR -B- Y -A- VPWR
ag::rows [list [list $ln B $lp B $wp] [list $ln A $lp A $wp]] \
    {c:VGND s c:Y} {c:VPWR c:Y c:VPWR}
ag::to_rail n [ag::slot_x 0] VGND
ag::to_rail p [ag::slot_x 0] VPWR
ag::to_rail p [ag::slot_x 2] VPWR

set h [expr {[rules::get li.1] / 2.0}]
set half_li5 [expr {[rules::get li.5] / 2.0}]
# Run Y from the n contact at the right end, left along the foot of its
# li, then up the middle slot to the p contact
lassign [ag::contact_at n [ag::slot_x 2]] net nx0 ny0 nx1 ny1
lassign [ag::contact_at p [ag::slot_x 1]] net px0 py0 px1 py1
ag::li $px0 $ny0 $nx1 [expr {$ny0 + [rules::get li.1]}]
ag::li $px0 $ny0 $px1 $py1
ag::pin Y output [ag::slot_x 1] [ag::track_y 3]

# Contact B at the left end and A at the right end, each under a VPWR strap
# and li.3 clear of the Y strip
set padB [ag::gate_contact 0 [ag::slot_x 0]]
ag::pin B input [ag::slot_x 0] [expr {[lindex $padB 3] - $half_li5}]
set xa [rules::grid [expr {$px1 + [rules::get li.3] + $h}]]
set padA [ag::pad_to_track [ag::gate_contact 1 [expr {max($xa, [ag::slot_x 2])}]] 1]
ag::pin A input [expr {([lindex $padA 0] + [lindex $padA 2]) / 2.0}] [expr {[lindex $padA 3] - $half_li5}]

ag::port_order {A B VGND VNB VPB VPWR Y}
ag::write [lindex $argv end]
quit -noprompt
