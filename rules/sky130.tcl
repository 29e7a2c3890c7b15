# Rule table

namespace eval rules {
    variable R
    array set R {}

    # Part 1: the SkyWater SKY130 periphery rules that the layout procs draw
    # to, in um, under the periphery rules' names
    array set R {
        poly.1a     0.15
        poly.2      0.21
        poly.4      0.075
        poly.7      0.25
        poly.8      0.13
        difftap.1   0.15
        difftap.2   0.42
        difftap.3   0.27
        difftap.8   0.18
        difftap.9   0.34
        licon.1     0.17
        licon.2     0.17
        licon.5a    0.04
        licon.5c    0.06
        licon.8     0.05
        licon.8a    0.08
        licon.11    0.055
        licon.14    0.19
        li.1        0.17
        li.3        0.17
        li.5        0.08
        li.6        0.0561
        ct.1        0.17
        ct.2        0.19
        ct.4        0.0
        m1.1        0.14
        m1.2        0.14
        m1.4        0.03
        m1.5        0.06
        m1.6        0.083
        nsd.1       0.38
        nsd.2       0.38
        psd.1       0.38
        psd.2       0.38
        npc.1       0.27
        npc.2       0.27
        npc.4       0.09
        licon.9     0.11
        licon.13    0.09
        licon.15    0.1
        nwell.1     0.84
        hvtp.1      0.38
        hvtp.2      0.38
        hvtp.4      0.18
        lvtn.1a     0.38
        lvtn.2      0.38
        lvtn.3a     0.18
        lvtn.3b     0.235
        lvtn.4b     0.18
        lvtn.9      0.38
        lvtn.13     0.265
        nsd.5a      0.125
        psd.5a      0.125
    }

    # Part 2: the kit's high-density library at a cell edge, measured on all
    # its one-row cells that have a gate (studies/seam/kit_edges.py)
    array set R {
        kit.height          2.72
        kit.site            0.46
        kit.rail_m1_half    0.24
        kit.rail_li_half    0.085
        kit.nwell_y0        1.305
        kit.nwell_y1        2.91
        kit.nwell_ext       0.19
        kit.nsdm_y0        -0.19
        kit.nsdm_y1         1.015
        kit.psdm_y0         1.355
        kit.psdm_y1         2.91
        kit.hvtp_y0         1.25
        kit.npc_y0          0.975
        kit.npc_y1          1.345
        kit.gate_edge       0.395
        kit.nfet_y0         0.235
        kit.pfet_y0         1.485
        kit.diff_edge       0.135
        kit.track_x0        0.23
        kit.track_y0        0.17
        kit.track_dy        0.34
        magic.lvtn_fet      0.36
        magic.lvtn_hvtp     0.74
        magic.hvtp_fet      0.36
    }

    # Look up a number; an unknown name is an error, never a default
    proc get {name} {
        variable R
        if {![info exists R($name)]} {
            error "rules: unknown rule name '$name'"
        }
        return $R($name)
    }

    # Round to the 0.005 um manufacturing grid
    proc grid {x} {
        return [expr {round($x / 0.005) * 0.005}]
    }
    proc grid_up {x} {
        return [expr {ceil($x / 0.005 - 1e-6) * 0.005}]
    }

    # Part 3: the template's numbers, derived from parts 1 and 2; each step
    # names the rule that binds
    proc derive {} {
        variable R
        set site [get kit.site]
        set R(tpl.site)   $site
        set R(tpl.height) [get kit.height]

        # nfet band: gates sit inside the LVTN rectangle by lvtn.4b; the LVTN
        # rectangle starts lvtn.2/2 above VGND so that two ag_ cells in mirrored
        # rows keep lvtn.2 apart, and so lies well beyond lvtn.3a from the kit's
        # nfet gates across the rail (kit.nfet_y0).
        set R(tpl.lvtn_y0) [grid_up [expr {[get lvtn.2] / 2.0}]]
        set R(tpl.nfet_y0) [grid_up [expr {$R(tpl.lvtn_y0) + [get lvtn.4b]}]]
        set R(tpl.nfet_w)  [get difftap.2]
        set R(tpl.nfet_y1) [grid [expr {$R(tpl.nfet_y0) + $R(tpl.nfet_w)}]]
        set R(tpl.lvtn_y1) [grid_up [expr {$R(tpl.nfet_y1) + [get lvtn.4b]}]]
        # LVTN's side inset: half of lvtn.2, so two ag_ cells side by side
        # keep lvtn.2; and far enough from a kit neighbour's HVTP (flush to the
        # shared edge from kit.hvtp_y0 up) to keep lvtn.9 across the corner.
        set dy [expr {[get kit.hvtp_y0] - $R(tpl.lvtn_y1)}]
        set s9 [get lvtn.9]
        set ex9 [expr {$dy >= $s9 ? 0.0 : sqrt($s9*$s9 - $dy*$dy)}]
        set R(tpl.lvtn_x) [grid_up [expr {max([get lvtn.2] / 2.0, $ex9)}]]

        # Gate keep-out from the left and right edges: the larger of
        #  - LVTN inset plus lvtn.4b (the nfet must sit inside LVTN),
        #  - Magic's device-to-device lvtn.3a and lvtn.9 spacings less the
        #    kit's nearest gate to its edge,
        #  - hvtp.4 from a kit neighbour's HVTP, flush to the edge.
        set R(tpl.gate_edge) [grid_up [expr {max($R(tpl.lvtn_x) + [get lvtn.4b], \
                                                [get magic.lvtn_fet] - [get kit.gate_edge], \
                                                [get magic.hvtp_fet] - [get kit.gate_edge], \
                                                [get hvtp.4])}]]
        # Diffusion keep-out from the edges: half of difftap.3, as the kit.
        set R(tpl.diff_edge) [grid_up [expr {[get difftap.3] / 2.0}]]

        # pfet band: p-diffusion enclosed by the nwell (difftap.8) and by
        # PSDM (psd.5a); its top keeps hvtp.4 from the HVTP band.
        set R(tpl.hvtp_y1) [get kit.height]
        set R(tpl.hvtp_y0) [grid [expr {$R(tpl.hvtp_y1) - [get hvtp.1]}]]
        set R(tpl.pfet_y0) [grid_up [expr {max([get kit.nwell_y0] + [get difftap.8], \
                                              [get kit.psdm_y0] + [get psd.5a])}]]
        set R(tpl.pfet_wmax) [grid [expr {$R(tpl.hvtp_y0) - [get hvtp.4] - $R(tpl.pfet_y0)}]]

        # Gate contacts sit in two rows in the channel between the bands.
        # The low row starts licon.14 above the nfet diffusion, and its NPC
        # (licon.15 round the contact) keeps npc.4 from the nfet gates.  The
        # high row ends licon.9 below the flush PSDM band (kit.psdm_y0),
        # which binds before licon.14 and npc.4 to the pfet diffusion.
        set R(tpl.npc_y0) [get kit.npc_y0]
        set R(tpl.npc_y1) [get kit.npc_y1]
        set R(tpl.row_low_y0) [grid_up [expr {$R(tpl.nfet_y1) + max([get licon.14], [get npc.4] + [get licon.15])}]]
        set R(tpl.row_low_y1) [grid [expr {$R(tpl.row_low_y0) + [get licon.1]}]]
        set R(tpl.row_high_y1) [grid [expr {min($R(tpl.pfet_y0) - [get licon.14], \
                                                [get kit.psdm_y0] - [get licon.9], \
                                                $R(tpl.pfet_y0) - [get npc.4] - [get licon.15])}]]
        set R(tpl.row_high_y0) [grid [expr {$R(tpl.row_high_y1) - [get licon.1]}]]
        # A row's poly pad: licon.8 across (x), licon.8a lengthwise (y), so
        # that a pad on a 0.15 um stripe keeps poly.2 to a stripe a
        # contacted gap (tpl.sd_mid) away.  The pads of the two rows
        # overlap in y: neighbouring contacts keep poly.2 in x whatever
        # their rows.
        foreach row {low high} {
            set R(tpl.row_${row}_pad_y0) [grid [expr {$R(tpl.row_${row}_y0) - [get licon.8a]}]]
            set R(tpl.row_${row}_pad_y1) [grid [expr {$R(tpl.row_${row}_y1) + [get licon.8a]}]]
        }

        # li of a gate contact (li.5 above and below) keeps li.3 from the li
        # of the diffusion contacts: those stay below nli_y1 in the n row and
        # above pli_y0 in the p row, whichever row the gate contact is in.
        set R(tpl.nli_y1) [grid [expr {$R(tpl.row_low_y0) - [get li.5] - [get li.3]}]]
        set R(tpl.pli_y0) [grid [expr {$R(tpl.row_high_y1) + [get li.5] + [get li.3]}]]
        # Run li across the channel on the kit's li track y = 1.19 um, li.3
        # clear of the diffusion contacts' li
        set R(tpl.route_y) [grid [expr {[get kit.track_y0] + 3 * [get kit.track_dy]}]]
        if {$R(tpl.route_y) - [get li.1] / 2.0 < $R(tpl.nli_y1) + [get li.3] - 1e-9 ||
            $R(tpl.route_y) + [get li.1] / 2.0 > $R(tpl.pli_y0) - [get li.3] + 1e-9} {
            error "rules: the channel route at $R(tpl.route_y) um is closer than li.3 to a diffusion contact's li"
        }
        # li, poly and met1 keep half their spacing rule from the left and
        # right edges, as every kit cell does, so any two neighbours keep it.
        set R(tpl.li_edge)   [grid_up [expr {[get li.3] / 2.0}]]
        set R(tpl.poly_edge) [grid_up [expr {[get poly.2] / 2.0}]]
        set R(tpl.m1_edge)   [grid_up [expr {[get m1.2] / 2.0}]]

        # Contacted source/drain: contact to gate licon.11, contact licon.1,
        # diffusion end beyond the contact licon.5a (licon.5c holds across).
        set R(tpl.sd_end) [grid_up [expr {max([get licon.11] + [get licon.1] + [get licon.5a], [get poly.7])}]]
        set R(tpl.sd_mid) [grid_up [expr {max(2*[get licon.11] + [get licon.1], [get poly.2])}]]
        # Uncontacted source/drain between two series gates: poly.2.
        set R(tpl.sd_gap) [get poly.2]
    }
    derive

    # Part 4: device sizes that the sizing study chose, as drawn in the
    # schematics: ln and lp the nfet and pfet gate lengths, wp the width of
    # one pfet finger; nn and np finger counts (ag_nand2_1: nn fingers for
    # each nfet, np for each pfet; ag_xor2_1: np_mid, np_side and np_out for
    # the pfets of its nand2 stages mid, side_a and side_b, and X).  Every
    # nfet finger is tpl.nfet_w wide.
    array set R {
        size.ag_inv_1.ln            0.35
        size.ag_inv_1.lp            0.15
        size.ag_inv_1.wp            0.55
        size.ag_inv_1.nn            1
        size.ag_inv_1.np            4
        size.ag_nand2_1.ln          0.35
        size.ag_nand2_1.lp          0.15
        size.ag_nand2_1.wp          0.67
        size.ag_nand2_1.nn          2
        size.ag_nand2_1.np          3
        size.ag_xor2_1.ln           0.50
        size.ag_xor2_1.lp           0.15
        size.ag_xor2_1.wp           0.55
        size.ag_xor2_1.np_mid       2
        size.ag_xor2_1.np_side      2
        size.ag_xor2_1.np_out       3
        size.ag_dfxtp_1.ln          0.50
        size.ag_dfxtp_1.ln_keep     0.35
        size.ag_dfxtp_1.lp          0.15
        size.ag_dfxtp_1.wp          0.55
        size.ag_dfxtp_1.nn_clock1   1
        size.ag_dfxtp_1.np_clock1   4
        size.ag_dfxtp_1.nn_clock2   2
        size.ag_dfxtp_1.np_clock2   8
        size.ag_dfxtp_1.nn_passm    2
        size.ag_dfxtp_1.np_passm    8
        size.ag_dfxtp_1.nn_master   2
        size.ag_dfxtp_1.np_master   10
        size.ag_dfxtp_1.nn_passs    2
        size.ag_dfxtp_1.np_passs    6
        size.ag_dfxtp_1.nn_out      3
        size.ag_dfxtp_1.np_out      12
        size.ag_dfxtp_1.nn_keep     1
        size.ag_dfxtp_1.np_keep     1
    }
}
