# ag_inv_1 layout

source [file join [file dirname [info script]] .. .. layout cell.tcl]

set ln [rules::get size.ag_inv_1.ln]
set lp [rules::get size.ag_inv_1.lp]
set wp [rules::get size.ag_inv_1.wp]
set nn [ag::fingers size.ag_inv_1.nn 1 2]
set np [ag::fingers size.ag_inv_1.np 1 4]

# Draw Y = !A as max(nn, np) columns of gate A: nfets under the first nn,
# pfets under the first np; sources on the rails at even slots, drains on
# Y at odd slots
set count [expr {max($nn, $np)}]
set columns {}
for {set i 0} {$i < $count} {incr i} {
    lappend columns [list $ln [expr {$i < $nn ? "A" : "-"}] $lp [expr {$i < $np ? "A" : "-"}] $wp]
}
set nslots {}
set pslots {}
for {set k 0} {$k <= $count} {incr k} {
    lappend nslots [expr {$k > $nn ? "-" : ($k % 2 ? "c:Y" : "c:VGND")}]
    lappend pslots [expr {$k > $np ? "-" : ($k % 2 ? "c:Y" : "c:VPWR")}]
}
ag::start ag_inv_1 [ag::sites $columns $nslots $pslots]
ag::rows $columns $nslots $pslots

# Tie the sources to the rails and gather the drains on the channel route
set ends {}
for {set k 0} {$k <= $nn} {incr k} {
    if {$k % 2} { lappend ends [ag::to_route n $k] } else { ag::to_rail n $k VGND }
}
for {set k 0} {$k <= $np} {incr k} {
    if {$k % 2} { lappend ends [ag::to_route p $k] } else { ag::to_rail p $k VPWR }
}
ag::route [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
ag::pin Y output [ag::route_to_track [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]] [rules::get tpl.route_y]

# Join every column's gate and contact A left of the first, between the
# rail contacts; its li pad covers the first track
if {$count > 1} { ag::poly_bar 0 [expr {$count - 1}] high }
set xa [ag::beside 0 -1]
set pad [ag::gate_contact 0 $xa high]
ag::pin A input $xa [expr {[lindex $pad 3] - [rules::get li.5] / 2.0}]

ag::port_order {A VGND VNB VPB VPWR Y}
ag::write [lindex $argv end]
quit -noprompt
