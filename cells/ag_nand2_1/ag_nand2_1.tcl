# ag_nand2_1 layout

source [file join [file dirname [info script]] .. .. layout cell.tcl]

set ln [rules::get size.ag_nand2_1.ln]
set lp [rules::get size.ag_nand2_1.lp]
set wp [rules::get size.ag_nand2_1.wp]
set np [ag::fingers size.ag_nand2_1.np 1 3]

# Draw Y = !(A & B) as np columns of A then np of B.  The series nfets sit
# under the last A and the first B, A next to the output:
#   n: Y -A- s -B- VGND;  p: VPWR -A- Y -A- VPWR ... -B- Y -B- VPWR
set count [expr {2 * $np}]
set columns {}
for {set i 0} {$i < $count} {incr i} {
    set gate [expr {$i < $np ? "A" : "B"}]
    set series [expr {$i == $np - 1 || $i == $np}]
    lappend columns [list $ln [expr {$series ? $gate : "-"}] $lp $gate $wp]
}
set nslots [lrepeat [expr {$count + 1}] -]
lset nslots [expr {$np - 1}] c:Y
lset nslots $np s
lset nslots [expr {$np + 1}] c:VGND
set pslots {}
for {set k 0} {$k <= $count} {incr k} {
    lappend pslots [expr {$k % 2 ? "c:Y" : "c:VPWR"}]
}
ag::start ag_nand2_1 [ag::sites $columns $nslots $pslots]
ag::rows $columns $nslots $pslots

# Tie the sources to the rails
ag::to_rail n [expr {$np + 1}] VGND
for {set k 0} {$k <= $count} {incr k 2} { ag::to_rail p $k VPWR }

# Gather the pfet drains on the channel route.  The nfet drain joins it
# where the slot above holds a pfet drain, else it first crosses the A
# gate to the shared diffusion, whose slot does.
set ends {}
for {set k 1} {$k < $count} {incr k 2} { lappend ends [ag::to_route p $k] }
if {$np % 2 == 0} {
    lappend ends [ag::to_route n [expr {$np - 1}]]
} else {
    set x [ag::jog n [expr {$np - 1}] 1]
    lassign [ag::contact n [expr {$np - 1}]] net cx0 cy0 cx1 cy1
    ag::li_v $x $cy0 [expr {[rules::get tpl.route_y] + [rules::get li.1] / 2.0}]
    lappend ends $x
}
set x0 [tcl::mathfunc::min {*}$ends]
set x1 [tcl::mathfunc::max {*}$ends]
ag::route $x0 $x1
ag::pin Y output [ag::route_to_track $x0 $x1] [rules::get tpl.route_y]

# Join each input's columns and contact A at the left end and B at the
# right end, between the rail contacts
set half_li5 [expr {[rules::get li.5] / 2.0}]
ag::poly_bar 0 [expr {$np - 1}] high
ag::poly_bar $np [expr {$count - 1}] high
set xa [ag::beside 0 -1]
set padA [ag::gate_contact 0 $xa high]
ag::pin A input $xa [expr {[lindex $padA 3] - $half_li5}]
set xb [ag::beside [expr {$count - 1}] 1]
set padB [ag::pad_to_track [ag::gate_contact [expr {$count - 1}] $xb high] 1]
ag::pin B input $xb [expr {[lindex $padB 3] - $half_li5}]

ag::port_order {A B VGND VNB VPB VPWR Y}
ag::write [lindex $argv end]
quit -noprompt
