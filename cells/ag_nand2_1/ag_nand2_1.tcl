# ag_nand2_1 layout

source [file join [file dirname [info script]] .. .. layout cell.tcl]

set ln [rules::get size.ag_nand2_1.ln]
set lp [rules::get size.ag_nand2_1.lp]
set wp [rules::get size.ag_nand2_1.wp]
set nn [ag::fingers size.ag_nand2_1.nn 1 2]
set np [ag::fingers size.ag_nand2_1.np 1 3]

# Draw Y = !(A & B) as per_input = max(np, nn) columns of A, then as many
# of B.  The pfets sit in the np columns each side of the middle, the
# nfets in the nn columns each side of it, A next to the output:
#   nn 1, n: Y -A- s -B- VGND
#   nn 2, n: stack -A- Y -A- stack -B- VGND -B- stack
#   p: VPWR -A- Y -A- VPWR ... -B- Y -B- VPWR
set per_input [expr {max($np, $nn)}]
set count [expr {2 * $per_input}]
set columns {}
for {set i 0} {$i < $count} {incr i} {
    set gate [expr {$i < $per_input ? "A" : "B"}]
    set from_middle [expr {$i < $per_input ? $per_input - 1 - $i : $i - $per_input}]
    lappend columns [list $ln [expr {$from_middle < $nn ? $gate : "-"}] \
                         $lp [expr {$from_middle < $np ? $gate : "-"}] $wp]
}
set nslots [lrepeat [expr {$count + 1}] -]
if {$nn == 1} {
    lset nslots [expr {$per_input - 1}] c:Y
    lset nslots $per_input s
    lset nslots [expr {$per_input + 1}] c:VGND
} else {
    foreach k [list [expr {$per_input - 2}] $per_input [expr {$per_input + 2}]] { lset nslots $k c:stack }
    lset nslots [expr {$per_input - 1}] c:Y
    lset nslots [expr {$per_input + 1}] c:VGND
}
set pslots [lrepeat [expr {$count + 1}] -]
for {set k [expr {$per_input - $np}]} {$k <= $per_input + $np} {incr k} {
    lset pslots $k [expr {($k - $per_input + $np) % 2 ? "c:Y" : "c:VPWR"}]
}
ag::start ag_nand2_1 [ag::sites $columns $nslots $pslots]
ag::rows $columns $nslots $pslots

# Tie the sources to the rails
ag::to_rail n [expr {$per_input + 1}] VGND
for {set k [expr {$per_input - $np}]} {$k <= $per_input + $np} {incr k 2} { ag::to_rail p $k VPWR }

# Gather the pfet drains on the channel route.  The nfet drain rises to it
# from its contact; with one nfet finger and np odd it first crosses the A
# gate to the shared diffusion, below a pfet drain (at np = 1 the A contact
# sits above the nfet drain).
set ends {}
for {set k [expr {$per_input - $np + 1}]} {$k < $per_input + $np} {incr k 2} { lappend ends [ag::to_route p $k] }
if {$nn == 2 || $np % 2 == 0} {
    lappend ends [ag::to_route n [expr {$per_input - 1}]]
} else {
    set x [ag::jog n [expr {$per_input - 1}] 1]
    lassign [ag::contact n [expr {$per_input - 1}]] net cx0 cy0 cx1 cy1
    ag::li_v $x $cy0 [expr {[rules::get tpl.route_y] + [rules::get li.1] / 2.0}]
    lappend ends $x
}
set x0 [tcl::mathfunc::min {*}$ends]
set x1 [tcl::mathfunc::max {*}$ends]
ag::route $x0 $x1
ag::pin Y output [ag::route_to_track $x0 $x1] [rules::get tpl.route_y]

# Join the three stack contacts in met1 over the n row: li cannot pass the
# nfet drain, which rises to the channel route between the first two
if {$nn == 2} {
    ag::m1_join n [list [expr {$per_input - 2}] $per_input [expr {$per_input + 2}]]
}

# Join each input's columns and contact A at the left end and B at the
# right end, between the rail contacts
set half_li5 [expr {[rules::get li.5] / 2.0}]
ag::poly_bar 0 [expr {$per_input - 1}] high
ag::poly_bar $per_input [expr {$count - 1}] high
set xa [ag::beside 0 -1]
set padA [ag::gate_contact 0 $xa high]
ag::pin A input $xa [expr {[lindex $padA 3] - $half_li5}]
set xb [ag::beside [expr {$count - 1}] 1]
set padB [ag::pad_to_track [ag::gate_contact [expr {$count - 1}] $xb high] 1]
ag::pin B input $xb [expr {[lindex $padB 3] - $half_li5}]

ag::port_order {A B VGND VNB VPB VPWR Y}
ag::write [lindex $argv end]
quit -noprompt
