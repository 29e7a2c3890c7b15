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
    }
}
