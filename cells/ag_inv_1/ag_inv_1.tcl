# ag_inv_1 layout

source [file join [file dirname [info script]] .. .. layout cell.tcl]

ag::start ag_inv_1 3
set ln [rules::get size.ag_inv_1.ln]
set lp [rules::get size.ag_inv_1.lp]
set wp [rules::get size.ag_inv_1.wp]
# Draw one column, Y = !A
ag::rows [list [list $ln A $lp A $wp]] {c:VGND c:Y} {c:VPWR c:Y}
ag::to_rail n [ag::slot_x 0] VGND
ag::to_rail p [ag::slot_x 0] VPWR

# Contact A left of the column, under the VPWR strap; its li pad covers the
# first track
set pad [ag::gate_contact 0 [ag::slot_x 0]]
ag::pin A input [ag::slot_x 0] [expr {[lindex $pad 3] - [rules::get li.5] / 2.0}]

# Join both drains into Y, with a stub to the next track right
set xy [ag::slot_x 1]
set tx [ag::track_x 2]
set h [expr {[rules::get li.1] / 2.0}]
ag::strap $xy
ag::li [expr {$xy - $h}] [expr {[ag::track_y 3] - $h}] [expr {$tx + $h}] [expr {[ag::track_y 3] + $h}]
ag::pin Y output $tx [ag::track_y 3]

ag::port_order {A VGND VNB VPB VPWR Y}
ag::write [lindex $argv end]
quit -noprompt
