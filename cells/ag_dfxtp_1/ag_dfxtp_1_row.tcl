# ag_dfxtp_1 device row

# Draw only the flop's device row and part of its wiring: the latch nets
# and the pins are not routed yet, so the cell is neither DRC nor LVS clean
# and this is not the cell's layout script (cells/ag_dfxtp_1/ag_dfxtp_1.tcl,
# which tests/lef.test and the Makefile take up, comes when it is routed).
# Run it as the Makefile runs a cell's script, into a scratch folder.

source [file join [file dirname [info script]] .. .. layout cell.tcl]

set ln [rules::get size.ag_dfxtp_1.ln]
set lk [rules::get size.ag_dfxtp_1.ln_keep]
set lp [rules::get size.ag_dfxtp_1.lp]
set wp [rules::get size.ag_dfxtp_1.wp]
foreach {key lo hi} {nn_clock1 1 1 np_clock1 1 4 nn_clock2 1 2 np_clock2 2 8
                     nn_passm 1 2 np_passm 2 8 nn_master 1 2 np_master 2 10
                     nn_passs 1 2 np_passs 2 6 nn_out 1 3 np_out 2 12 nn_keep 1 1 np_keep 1 1} {
    set $key [ag::fingers size.ag_dfxtp_1.$key $lo $hi]
}

# Draw the flop as one row of poly columns, left to right:
#   master   inverter m -> mb
#   mkeep    keeper inverter mb -> mk
#   clock1   CLK -> ckn
#   clock2   ckn -> ckp
#   pass_n   columns gated by ckn: the slave gate's pfets (mb to s), the
#            master gate's nfets (D to m) under two of them, and the keeper
#            column (pfet mk to m, nfet sk to s)
#   pass_p   columns gated by ckp: the master gate's pfets (D to m), the
#            slave gate's nfets (mb to s) under two of them, and the keeper
#            column (pfet s to sk, nfet m to mk)
#   skeep    keeper inverter Q -> sk
#   out      inverter s -> Q
# A transmission gate's nfet and pfet take opposite clocks, so each clock
# phase gates the nfets of one pass gate and the pfets of the other in
# shared columns; each phase is then one poly bar, and no clock wire runs
# along the cell.
set columns {}
set nslots {}
set pslots {}
set base [dict create]

# Add an inverter block of nn nfets and np pfets on gate net g, output y:
# sources on the rails at even slots, drains on y at odd slots
proc inverter {name l g y nn np} {
    global columns nslots pslots base lp wp
    dict set base $name [llength $columns]
    set count [expr {max($nn, $np)}]
    for {set i 0} {$i < $count} {incr i} {
        lappend columns [list $l [expr {$i < $nn ? $g : "-"}] $lp [expr {$i < $np ? $g : "-"}] $wp]
    }
    for {set k 0} {$k <= $count} {incr k} {
        lappend nslots [expr {$k > $nn ? "-" : ($k % 2 ? "c:$y" : "c:VGND")}]
        lappend pslots [expr {$k > $np ? "-" : ($k % 2 ? "c:$y" : "c:VPWR")}]
    }
}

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

# Alternate two nets over count slots, starting with the first
proc alternate {count a b} {
    set out {}
    for {set k 0} {$k <= $count} {incr k} { lappend out c:[expr {$k % 2 ? $b : $a}] }
    return $out
}

# Build a pass block of np pfet columns on clock g (pfets alternating pa
# and pb), then the keeper column (pfet ka to kb); nfets alternating na
# and nb under the nn columns from column nat, and the keeper nfet (kna to
# knb) under column knat
proc pass {name g np pa pb ka kb nn na nb nat kna knb knat} {
    global ln lk lp wp
    set count [expr {$np + 1}]
    set cols {}
    for {set i 0} {$i < $count} {incr i} {
        set l [expr {$i == $knat ? $lk : $ln}]
        set hasn [expr {($i >= $nat && $i < $nat + $nn) || $i == $knat}]
        lappend cols [list $l [expr {$hasn ? $g : "-"}] $lp $g $wp]
    }
    set ps [alternate $np $pa $pb]
    lset ps end [merge [lindex $ps end] c:$ka]
    lappend ps c:$kb
    set ns [lrepeat [expr {$count + 1}] -]
    set k $nat
    foreach item [alternate $nn $na $nb] {
        lset ns $k $item
        incr k
    }
    lset ns $knat [merge [lindex $ns $knat] c:$kna]
    lset ns [expr {$knat + 1}] [merge [lindex $ns [expr {$knat + 1}]] c:$knb]
    add $name $cols $ns $ps
}

inverter master $ln m mb $nn_master $np_master
inverter mkeep $lk mb mk $nn_keep $np_keep
inverter clock1 $ln CLK ckn $nn_clock1 $np_clock1
inverter clock2 $ln ckn ckp $nn_clock2 $np_clock2
pass pass_n ckn $np_passs s mb mk m $nn_passm m D [expr {$np_passs - 1}] s sk 0
pass pass_p ckp $np_passm m D s sk $nn_passs s mb 2 m mk $np_passm
inverter skeep $lk Q sk $nn_keep $np_keep 1
inverter out $ln s Q $nn_out $np_out

# Widen the slots that hold a gate contact beside a column: its poly pad
# (licon.1, licon.8 each side) keeps poly.2 from the column on the left
set contact_room [rules::grid_up [expr {[rules::get poly.2] + 2 * [rules::get licon.8] + [rules::get licon.1]}]]
foreach name {mkeep clock2 pass_p out} {
    set k [dict get $base $name]
    lset pslots $k [ag::slot_body [lindex $pslots $k]]@$contact_room
}

ag::start ag_dfxtp_1 [ag::sites $columns $nslots $pslots]
ag::rows $columns $nslots $pslots

set h [expr {[rules::get li.1] / 2.0}]
set half_li5 [expr {[rules::get li.5] / 2.0}]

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

# Gather an inverter's drains on the channel route: the slots of its
# output net from slot k0 to k1; returns the route's x range
proc gather {k0 k1 net} {
    global nslots pslots
    set ends {}
    for {set k $k0} {$k <= $k1} {incr k} {
        foreach row {n p} {
            set item [lindex [set ${row}slots] $k]
            if {[ag::slot_kind $item] ni {c b}} { continue }
            foreach side {0 1} {
                if {[ag::slot_kind $item] eq "c" && $side} { break }
                if {[ag::slot_net $item [expr {$side + 1}]] eq $net} { lappend ends [ag::to_route $row $k $side] }
            }
        }
    }
    set x0 [tcl::mathfunc::min {*}$ends]
    set x1 [tcl::mathfunc::max {*}$ends]
    ag::route $x0 $x1
    return [list $x0 $x1]
}
proc span {name} {
    global base columns
    set names [dict keys $base]
    set i [lsearch $names $name]
    set c0 [dict get $base $name]
    set c1 [expr {$i + 1 < [llength $names] ? [dict get $base [lindex $names [expr {$i + 1}]]] : [llength $columns]}]
    return [list $c0 [expr {$c1 - 1}]]
}

# Drive each inverter's output onto its channel route, joined to the next
# stage's gate contact where that sits beside the route
foreach {name net} {master mb mkeep mk clock1 ckn clock2 ckp skeep sk out Q} {
    lassign [span $name] c0 c1
    set route($name) [gather $c0 [expr {$c1 + 1}] $net]
}

# Join each inverter's columns and contact its gate: master at the left
# edge, mkeep, clock1 and clock2 left of their first column, skeep and out
# right of their last
foreach {name side} {master -1 mkeep -1 clock1 -1 clock2 -1 skeep 1 out 1} {
    lassign [span $name] c0 c1
    if {$name eq "clock2"} { lassign [span pass_n] x c1 }
    if {$c1 > $c0} { ag::poly_bar $c0 $c1 high }
    if {$side < 0} {
        set x [rules::grid [expr {[ag::column_left $c0] - [rules::get licon.8] - [rules::get licon.1] / 2.0}]]
        set pad($name) [ag::gate_contact $c0 $x high]
    } else {
        set x [rules::grid [expr {[ag::column_right $c1] + [rules::get licon.8] + [rules::get licon.1] / 2.0}]]
        set pad($name) [ag::gate_contact $c1 $x high]
    }
}
# Run each output on to the next stage's contact beside it
ag::route [lindex $route(master) 1] [expr {([lindex $pad(mkeep) 0] + [lindex $pad(mkeep) 2]) / 2.0}]
ag::route [lindex $route(clock1) 1] [expr {([lindex $pad(clock2) 0] + [lindex $pad(clock2) 2]) / 2.0}]
ag::write [lindex $argv end]
quit -noprompt
