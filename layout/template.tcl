# Cell template

source [file join [file dirname [file normalize [info script]]] .. rules sky130.tcl]

# Start a cell on the kit's unithd site: boundary, rails, wells, implants
# by mask hints, areaid.  Every number comes from the rule table; the procs
# take um and refuse anything off Magic's 0.005 um internal grid.
namespace eval ag {
    variable cell ""
    variable width 0
    variable grid 0.005

    # Convert um to Magic internal units, refusing an off-grid value
    proc u {x} {
        variable grid
        if {![string is double -strict $x]} {
            error "ag: '$x' is not a number"
        }
        set n [expr {$x / $grid}]
        set r [expr {round($n)}]
        if {abs($n - $r) > 1e-6} {
            error "ag: $x um is off the $grid um grid"
        }
        return $r
    }

    # Paint one rectangle (corners in um); once the rails are drawn, li,
    # poly and met1 keep the template's distance from the left and right
    # edges
    variable edge_rule {locali tpl.li_edge poly tpl.poly_edge polycont tpl.poly_edge metal1 tpl.m1_edge}
    variable rails_done 0
    proc rect {layer x0 y0 x1 y1} {
        variable edge_rule
        variable rails_done
        variable width
        if {$x1 <= $x0 || $y1 <= $y0} {
            error "ag: empty rectangle $layer ($x0 $y0 $x1 $y1)"
        }
        if {$rails_done && [dict exists $edge_rule $layer]} {
            set keep [rules::get [dict get $edge_rule $layer]]
            if {$x0 < $keep - 1e-9 || $x1 > $width - $keep + 1e-9} {
                error "ag: $layer $x0..$x1 is closer than $keep um to an edge of the $width um cell"
            }
        }
        box [u $x0] [u $y0] [u $x1] [u $y1]
        paint $layer
    }

    # Width of a cell of n sites; anything but a whole number of sites fails
    proc site_width {sites} {
        if {![string is integer -strict $sites] || $sites < 1} {
            error "ag: width must be a whole number of sites, got '$sites'"
        }
        return [rules::grid [expr {$sites * [rules::get tpl.site]}]]
    }

    proc start {name sites} {
        variable cell
        variable width
        set W [site_width $sites]
        set H [rules::get tpl.height]
        set cell $name
        set width $W
        variable rails_done 0
        # Forget the hints, labels and contacts of an earlier cell
        reset
        drc off
        snap internal
        load $name -silent
        select top cell
        catch {delete}
        cellname rename $name $name
        property FIXED_BBOX "0 0 [u $W] [u $H]"
        property LEFclass CORE
        property LEFsite unithd
        property LEFsymmetry "X Y R90"

        # Draw the rails: met1 and li1 full width, mcon on the site grid
        set m1_half [rules::get kit.rail_m1_half]
        set li_half [rules::get kit.rail_li_half]
        set c [rules::get ct.1]
        foreach y [list 0 $H] {
            rect metal1 0 [expr {$y - $m1_half}] $W [expr {$y + $m1_half}]
            rect locali 0 [expr {$y - $li_half}] $W [expr {$y + $li_half}]
            for {set k 0} {$k < $sites} {incr k} {
                set xc [expr {[rules::get kit.track_x0] + $k * [rules::get tpl.site]}]
                rect viali [rules::grid [expr {$xc - $c/2.0}]] [rules::grid [expr {$y - $c/2.0}]] \
                           [rules::grid [expr {$xc + $c/2.0}]] [rules::grid [expr {$y + $c/2.0}]]
            }
        }
        # Draw the nwell as the kit's, and pwell (the substrate, no mask)
        # under the nfet half to carry the VNB label
        set e [rules::get kit.nwell_ext]
        rect nwell [expr {-$e}] [rules::get kit.nwell_y0] [expr {$W + $e}] [rules::get kit.nwell_y1]
        rect pwell 0 [expr {-$li_half}] $W [rules::get kit.nsdm_y1]

        set rails_done 1

        # Set the implants by mask hints, so the GDS carries them flush
        hint NSDM 0 [rules::get kit.nsdm_y0] $W [rules::get kit.nsdm_y1]
        hint PSDM 0 [rules::get kit.psdm_y0] $W [rules::get kit.psdm_y1]
        hint LVTN [rules::get tpl.lvtn_x] [rules::get tpl.lvtn_y0] \
            [expr {$W - [rules::get tpl.lvtn_x]}] [rules::get tpl.lvtn_y1]
        hint HVTP 0 [rules::get tpl.hvtp_y0] $W [rules::get tpl.hvtp_y1]
        hint NPC 0 [rules::get tpl.npc_y0] $W [rules::get tpl.npc_y1]
        hint STDCELL 0 0 $W $H

        # Label the supplies, the rails as abutment shapes as in the kit's
        # LEF; port_order numbers them
        label_at VGND metal1 [expr {$W/2.0}] 0 ground_rail
        label_at VPWR metal1 [expr {$W/2.0}] $H power_rail
        label_at VNB pwell [expr {$W/2.0}] 0 ground
        label_at VPB nwell [expr {$W/2.0}] $H power
    }

    # Add a rectangle (um) to a layer's mask hints
    proc hint {layer x0 y0 x1 y1} {
        variable hints
        lappend hints($layer) [u $x0] [u $y0] [u $x1] [u $y1]
        property MASKHINTS_$layer $hints($layer)
    }
    variable hints
    array set hints {}

    # Label a port at a point (um) on a layer; its use follows the kit
    proc label_at {name layer x y use} {
        variable labels
        box [u $x] [u $y] [u $x] [u $y]
        label $name FreeSans 0.1 0 0 0 c $layer
        lappend labels $name $use
    }
    variable labels {}

    # Number the ports in the given order (the kit's: inputs, VGND VNB VPB
    # VPWR, outputs) and set their class and use
    proc port_order {order} {
        variable labels
        array set use $labels
        set i 0
        foreach name $order {
            if {![info exists use($name)]} {
                error "ag: port '$name' has no label"
            }
            incr i
            port $name make $i
            switch -- $use($name) {
                power  { port $name class bidirectional; port $name use power }
                ground { port $name class bidirectional; port $name use ground }
                power_rail {
                    port $name class bidirectional; port $name use power; port $name shape abutment
                }
                ground_rail {
                    port $name class bidirectional; port $name use ground; port $name shape abutment
                }
                input  { port $name class input;  port $name use signal }
                output { port $name class output; port $name use signal }
            }
            unset use($name)
        }
        if {[array size use]} {
            error "ag: labels with no place in the port order: [array names use]"
        }
        select clear
    }

    proc reset {} {
        variable hints
        variable labels
        variable contacts
        array unset hints
        array set hints {}
        set labels {}
        variable npc_bumps
        array unset contacts
        array set contacts {}
        set npc_bumps {}
        variable taps
        set taps {}
    }
}

namespace eval ag {
    # Draw a well tap and a substrate tap in the diffusion-free gap x0..x1
    # (um) between two pieces of p diffusion: an n+ tap in the nwell on
    # VPWR and a p+ tap on VGND, one contact each, li to the rails.  Inside
    # the gap less psd.5a each side the implants turn over as in the kit's
    # tap cell: NSDM over the n+ tap and PSDM over the p+ tap, each keeping
    # nsd.2 or psd.2 from the template's own band of that implant, and
    # strips at the rails that continue the bands of a mirrored row.  LVTN
    # leaves that range.  A gap narrower than ag::tap_gap is refused; the
    # caller keeps every nfet at least lvtn.4b outside the range.  The taps
    # make VNB one net with VGND and VPB one with VPWR, so the cell loses
    # its VNB and VPB labels, as the kit's tapped cells have no such pins:
    # Magic would otherwise name each rail's net after one of its two
    # labels only.
    variable taps {}
    proc tap {x0 x1} {
        variable taps
        set c [rules::get licon.1]
        set need [tap_gap]
        if {$x1 - $x0 < $need - 1e-9} {
            error "ag: a tap needs a gap of $need um, $x0..$x1 is [format %.3f [expr {$x1 - $x0}]] um"
        }
        set ix0 [rules::grid_up [expr {$x0 + [rules::get psd.5a]}]]
        set ix1 [rules::grid [expr {$x1 - [rules::get psd.5a]}]]
        lappend taps [list $ix0 $ix1]
        set H [rules::get tpl.height]
        set tx0 [rules::grid [expr {($x0 + $x1 - $c) / 2.0}]]
        set tx1 [expr {$tx0 + $c}]
        # Fit each tap inside its implant by nsd.5a or psd.5a; the n+ tap
        # also inside the nwell by difftap.8 (the value of difftap.10)
        set p0 [rules::grid_up [expr {-[rules::get kit.nsdm_y0] + [rules::get psd.5a]}]]
        set p1 [rules::grid [expr {[tap_psdm_y1] - [rules::get psd.5a]}]]
        set n0 [rules::grid_up [expr {max([tap_nsdm_y0] + [rules::get nsd.5a], [rules::get kit.nwell_y0] + [rules::get difftap.8])}]]
        set n1 [rules::grid [expr {[tap_psdm_top_y0] - [rules::get nsd.5a]}]]
        set li5 [rules::get li.5]
        foreach {diff cont y0 y1 rail} [list psubdiff psubdiffcont $p0 $p1 0 nsubdiff nsubdiffcont $n0 $n1 $H] {
            rect $diff $tx0 $y0 $tx1 $y1
            set cy [rules::grid [expr {($y0 + $y1 - $c) / 2.0}]]
            rect $cont $tx0 $cy $tx1 [expr {$cy + $c}]
            # Run li from the contact to its rail
            if {$rail == 0} {
                rect locali $tx0 0 $tx1 [expr {$cy + $c + $li5}]
            } else {
                rect locali $tx0 [expr {$cy - $li5}] $tx1 $H
            }
        }
        implant_hints
        tie_wells
    }

    # Erase the well labels that ag::start put at the rails' middle and put
    # back the rails' own labels there
    proc tie_wells {} {
        variable width
        variable labels
        set x [u [expr {$width / 2.0}]]
        foreach {y rail} [list 0 VGND [rules::get tpl.height] VPWR] {
            box $x [u $y] [expr {$x + 1}] [expr {[u $y] + 1}]
            erase labels
            box $x [u $y] $x [u $y]
            label $rail FreeSans 0.1 0 0 0 c metal1
        }
        set kept {}
        foreach {name use} $labels {
            if {$name ni {VNB VPB}} { lappend kept $name $use }
        }
        set labels $kept
    }

    # The least gap between two pieces of p diffusion that holds the taps:
    # the n+ tap (licon.1 wide) difftap.3 from each, and its NSDM nsd.1
    # wide inside the gap less psd.5a each side
    proc tap_gap {} {
        rules::grid_up [expr {max([rules::get licon.1] + 2 * [rules::get difftap.3], \
                                  [rules::get nsd.1] + 2 * [rules::get psd.5a])}]
    }

    # Tap implant edges: PSDM over the p+ tap up to psd.2 below the PSDM
    # band, NSDM over the n+ tap from nsd.2 above the NSDM band, and the
    # rail strips mirrored from the bands' ends beyond the rails
    proc tap_psdm_y1 {} { rules::grid [expr {[rules::get kit.psdm_y0] - [rules::get psd.2]}] }
    proc tap_nsdm_y0 {} { rules::grid [expr {[rules::get kit.nsdm_y1] + [rules::get nsd.2]}] }
    proc tap_psdm_top_y0 {} { rules::grid [expr {2 * [rules::get tpl.height] - [rules::get kit.psdm_y1]}] }

    # Rebuild the NSDM, PSDM and LVTN hints with each tap's range cut out
    # of the template's bands and the tap's own implants added
    proc implant_hints {} {
        variable width
        variable taps
        variable hints
        set lx [rules::get tpl.lvtn_x]
        foreach {layer y0 y1 left right} [list \
            NSDM [rules::get kit.nsdm_y0] [rules::get kit.nsdm_y1] 0 $width \
            PSDM [rules::get kit.psdm_y0] [rules::get kit.psdm_y1] 0 $width \
            LVTN [rules::get tpl.lvtn_y0] [rules::get tpl.lvtn_y1] $lx [expr {$width - $lx}]] {
            set hints($layer) {}
            set x $left
            foreach t [lsort -real -index 0 $taps] {
                lassign $t ix0 ix1
                if {$ix0 > $x + 1e-9} { hint $layer $x $y0 $ix0 $y1 }
                set x $ix1
            }
            if {$right > $x + 1e-9} { hint $layer $x $y0 $right $y1 }
        }
        set rail [expr {-[rules::get kit.nsdm_y0]}]
        foreach t $taps {
            lassign $t ix0 ix1
            hint NSDM $ix0 [rules::get kit.nsdm_y0] $ix1 $rail
            hint PSDM $ix0 $rail $ix1 [tap_psdm_y1]
            hint NSDM $ix0 [tap_nsdm_y0] $ix1 [tap_psdm_top_y0]
            hint PSDM $ix0 [tap_psdm_top_y0] $ix1 [rules::get kit.psdm_y1]
        }
    }
}
