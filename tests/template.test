# Template tests

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]
source [agtest::path tests lib magicstub.tcl]
source [agtest::path layout template.tcl]
source [agtest::path layout devices.tcl]

# Refusals and derived numbers run in tclsh on stand-ins for Magic's
# commands (tests/lib/magicstub.tcl); the drawn geometry is read back from
# Magic itself (in_magic below)

# Start a fresh cell of n sites on the stand-ins
proc fresh {{sites 3}} {
    magicstub::reset
    ag::start ag_test $sites
}

# Run a script in Magic with the kit's magicrc after the layout procs and
# return what its last command returned.  The script may call `drawn
# LAYER`, the box {x0 y0 x1 y1} (internal units) of all of LAYER in the cell.
proc in_magic {script} {
    set magic [agtest::need_tool magic]
    set rc [file join [agtest::pdk_root] sky130A libs.tech magic sky130A.magicrc]
    agtest::need_file $rc "the kit's magicrc"
    set dir [agtest::tmpdir magic]
    set file [file join $dir run.tcl]
    set f [open $file w]
    puts $f [list source [agtest::path layout cell.tcl]]
    puts $f {
        proc drawn {layer} {
            select top cell
            box 0 0 [ag::u $ag::width] [ag::u [rules::get tpl.height]]
            select clear
            select area $layer
            set b [select bbox]
            select clear
            return $b
        }
    }
    puts $f [list set script $script]
    puts $f {if {[catch $script result]} { puts "in_magic-error: $result" } else { puts "in_magic-result: $result" }}
    puts $f "quit -noprompt"
    close $f
    set here [pwd]
    cd $dir
    lassign [agtest::run $magic -dnull -noconsole -rcfile $rc $file < /dev/null] code log
    cd $here
    if {[regexp -line {^in_magic-result: (.*)$} $log -> result]} { return $result }
    if {[regexp -line {^in_magic-error: (.*)$} $log -> message]} { error "in Magic: $message" }
    error "Magic exited $code and printed no result:\n[string range $log end-2000 end]"
}

# Two floats equal to the 0.005 um grid's precision.
proc near {a b} { expr {abs($a - $b) < 1e-6} }

set K [rules::get tpl.gate_edge]
set WMAX [rules::get tpl.pfet_wmax]

# --- ag::site_width -------------------------------------------------------

test template-1.1 {a width of 2.5 sites is refused} -body {
    ag::site_width 2.5
} -returnCodes error -match glob -result {*whole number of sites*}

test template-1.2 {a width of 2 sites is 0.92 um} -body {
    near [ag::site_width 2] 0.92
} -result 1

test template-1.3 {a width of 0 sites is refused} -body {
    ag::site_width 0
} -returnCodes error -match glob -result {*whole number of sites*}

# --- ag::u ------------------------------------------------------------------

test template-2.1 {0.0025 um is off the 0.005 um grid} -body {
    ag::u 0.0025
} -returnCodes error -match glob -result {*off the 0.005 um grid*}

test template-2.2 {0.005 um is one internal unit} -body {
    ag::u 0.005
} -result 1

test template-2.3 {a word is not a coordinate} -body {
    ag::u 0.0o5
} -returnCodes error -match glob -result {*is not a number*}

test template-2.4 {an empty rectangle is refused} -setup fresh -body {
    ag::rect locali 0.2 0.2 0.2 0.5
} -returnCodes error -match glob -result {*empty rectangle*}

test template-2.5 {li 0.005 um inside tpl.li_edge of the left edge is refused} -setup fresh -body {
    set k [rules::get tpl.li_edge]
    ag::rect locali [expr {$k - 0.005}] 0.5 0.6 0.7
} -returnCodes error -match glob -result {*locali*closer than*}

test template-2.6 {li exactly at tpl.li_edge is accepted} -setup fresh -body {
    ag::rect locali [rules::get tpl.li_edge] 0.5 0.6 0.7
} -result {}

test template-2.7 {met1 0.005 um inside tpl.m1_edge of the right edge is refused} -setup fresh -body {
    set k [rules::get tpl.m1_edge]
    ag::rect metal1 0.6 0.5 [expr {1.38 - $k + 0.005}] 0.7
} -returnCodes error -match glob -result {*metal1*closer than*}

test template-2.8 {met1 exactly at tpl.m1_edge of the right edge is accepted} -setup fresh -body {
    ag::rect metal1 0.6 0.5 [expr {1.38 - [rules::get tpl.m1_edge]}] 0.7
} -result {}

test template-2.9 {poly 0.005 um inside tpl.poly_edge is refused, at it accepted} -setup fresh -body {
    set k [rules::get tpl.poly_edge]
    list [catch {ag::rect poly [expr {$k - 0.005}] 0.5 0.6 0.7}] \
        [catch {ag::rect poly $k 0.5 0.6 0.7}]
} -result {1 0}

# --- ag::check_gate: the gate keep-out from the cell's edges ---------------

test template-3.1 {a gate 0.005 um inside the left keep-out is refused} -setup fresh -body {
    set x0 [expr {$K - 0.005}]
    ag::check_gate $x0 [expr {$x0 + 0.15}]
} -returnCodes error -match glob -result {*closer than the keep-out*}

test template-3.2 {a gate exactly at the left keep-out is accepted} -setup fresh -body {
    ag::check_gate $K [expr {$K + 0.15}]
} -result {}

test template-3.3 {a gate 0.005 um inside the right keep-out is refused} -setup fresh -body {
    set x1 [expr {1.38 - $K + 0.005}]
    ag::check_gate [expr {$x1 - 0.15}] $x1
} -returnCodes error -match glob -result {*closer than the keep-out*}

test template-3.4 {a gate exactly at the right keep-out is accepted} -setup fresh -body {
    set x1 [expr {1.38 - $K}]
    ag::check_gate [expr {$x1 - 0.15}] $x1
} -result {}

# --- ag::rows: pfet width, gate length, slots, nets, cell width -------------

proc inv_rows {ln lp wp} {
    ag::rows [list [list $ln A $lp A $wp]] {c:VGND c:Y} {c:VPWR c:Y}
}

test template-4.1 {a pfet 0.005 um wider than tpl.pfet_wmax is refused} -setup fresh -body {
    inv_rows 0.15 0.15 [expr {$WMAX + 0.005}]
} -returnCodes error -match glob -result {*pfet width*outside*}

test template-4.2 {a pfet of tpl.pfet_wmax is accepted and drawn that wide in Magic} -body {
    lassign [in_magic "
        ag::start ag_test 3
        ag::rows {{0.15 A 0.15 A $WMAX}} {c:VGND c:Y} {c:VPWR c:Y}
        drawn pfet
    "] x0 y0 x1 y1
    list [expr {$x1 - $x0}] [expr {$y1 - $y0}] $y0
} -result [list 30 [ag::u $WMAX] [ag::u [rules::get tpl.pfet_y0]]]

test template-4.3 {a pfet 0.005 um narrower than difftap.2 is refused} -setup fresh -body {
    inv_rows 0.15 0.15 0.415
} -returnCodes error -match glob -result {*pfet width*outside*}

test template-4.4 {a pfet of difftap.2 (0.42 um) is accepted} -setup fresh -body {
    inv_rows 0.15 0.15 0.42
    llength [magicstub::painted pfet]
} -result 1

test template-5.1 {an nfet gate length of 0.145 um is refused} -setup fresh -body {
    inv_rows 0.145 0.15 0.42
} -returnCodes error -match glob -result {*gate length 0.145 under poly.1a*}

test template-5.2 {a pfet gate length of 0.145 um is refused} -setup fresh -body {
    inv_rows 0.15 0.145 0.42
} -returnCodes error -match glob -result {*gate length 0.145 under poly.1a*}

test template-5.3 {a gate length of 0.15 um is accepted and drawn 30 units long in Magic} -body {
    lassign [in_magic {
        ag::start ag_test 3
        ag::rows {{0.15 A 0.15 A 0.42}} {c:VGND c:Y} {c:VPWR c:Y}
        drawn nfetlvt
    }] x0 y0 x1 y1
    list [expr {$x1 - $x0}] [expr {$y1 - $y0}]
} -result {30 84}

test template-5.4 {the gates drawn in Magic keep the edge keep-out in a cell of 3 sites} -body {
    set boxes [in_magic {
        ag::start ag_test 3
        ag::rows {{0.15 A 0.15 A 0.42}} {c:VGND c:Y} {c:VPWR c:Y}
        list [drawn nfetlvt] [drawn pfet]
    }]
    set out {}
    foreach b $boxes {
        lassign $b x0 y0 x1 y1
        lappend out [expr {$x0 >= [ag::u $K]}] [expr {$x1 <= [ag::u 1.38] - [ag::u $K]}]
    }
    set out
} -result {1 1 1 1}

test template-5.5 {a column joining two gate nets is refused} -setup fresh -body {
    ag::rows [list [list 0.15 A 0.15 B 0.42]] {c:VGND c:Y} {c:VPWR c:Y}
} -returnCodes error -match glob -result {*joins two gate nets*}

test template-5.6 {a wrong slot count is refused} -setup fresh -body {
    ag::rows [list [list 0.15 A 0.15 A 0.42]] {c:VGND} {c:VPWR c:Y}
} -returnCodes error -match glob -result {*need 2 slots*}

test template-5.7 {a bad slot spec is refused} -setup fresh -body {
    ag::rows [list [list 0.15 A 0.15 A 0.42]] {c:VGND x:Y} {c:VPWR c:Y}
} -returnCodes error -match glob -result {*bad slot*}

test template-5.8 {an inverter does not fit one site} -setup {fresh 1} -body {
    inv_rows 0.15 0.15 0.42
} -returnCodes error -match glob -result {*the devices need*}

test template-5.9 {an inverter fits three sites} -setup {fresh 3} -body {
    inv_rows 0.15 0.15 0.42
} -result {}

# --- rules::get and port order ----------------------------------------------

test template-6.1 {an unknown rule name is refused} -body {
    rules::get poly.99
} -returnCodes error -match glob -result {*unknown rule name 'poly.99'*}

test template-6.3 {a known rule name is its number} -body {
    rules::get poly.1a
} -result 0.15

test template-7.1 {a port with no label is refused} -setup fresh -body {
    ag::port_order {A VGND VNB VPB VPWR Y}
} -returnCodes error -match glob -result {*port 'A' has no label*}

test template-7.2 {ports that all have labels are numbered in order in Magic} -body {
    in_magic {
        ag::start ag_test 3
        ag::pin A input 0.23 1.19
        ag::pin Y output 1.15 1.19
        ag::port_order {A VGND VNB VPB VPWR Y}
        lmap p {A VGND VNB VPB VPWR Y} { format %s=%s $p [port $p index] }
    }
} -result {A=1 VGND=2 VNB=3 VPB=4 VPWR=5 Y=6}

test template-7.3 {a label with no port is refused} -setup fresh -body {
    ag::pin A input 0.23 1.19
    ag::pin Y output 1.15 1.19
    ag::port_order {A VGND VNB VPB VPWR}
} -returnCodes error -match glob -result {*labels with no place in the port order: Y*}

# --- derived numbers against a hand calculation -----------------------------------------------
# Each expected number is worked out here from the periphery rules and the
# kit's numbers, so a factor of two or a sign slipped into rules::derive
# shows.

proc tpl {name} { rules::get tpl.$name }

test template-8.1 {tpl.lvtn_y0 = lvtn.2 / 2 = 0.38 / 2} -body {
    near [tpl lvtn_y0] 0.19
} -result 1

test template-8.2 {tpl.nfet_y0 = tpl.lvtn_y0 + lvtn.4b = 0.19 + 0.18} -body {
    near [tpl nfet_y0] 0.37
} -result 1

test template-8.3 {tpl.nfet_y1 = 0.37 + difftap.2 0.42; tpl.lvtn_y1 = 0.79 + lvtn.4b} -body {
    list [near [tpl nfet_w] 0.42] [near [tpl nfet_y1] 0.79] [near [tpl lvtn_y1] 0.97]
} -result {1 1 1}

test template-8.4 {tpl.lvtn_x: lvtn.9 across the corner to the kit's HVTP at kit.hvtp_y0} -body {
    # dy = 1.25 - 0.97 = 0.28; sqrt(0.38^2 - 0.28^2) = sqrt(0.066) = 0.2569,
    # on the grid upwards 0.26, more than lvtn.2 / 2 = 0.19.
    list [near [tpl lvtn_x] 0.26] \
        [expr {hypot([tpl lvtn_x], 1.25 - [tpl lvtn_y1]) >= 0.38 - 1e-9}] \
        [expr {hypot([tpl lvtn_x] - 0.005, 1.25 - [tpl lvtn_y1]) < 0.38}]
} -result {1 1 1}

test template-8.5 {tpl.gate_edge = tpl.lvtn_x + lvtn.4b = 0.26 + 0.18} -body {
    near [tpl gate_edge] 0.44
} -result 1

test template-8.6 {tpl.diff_edge = difftap.3 / 2 = 0.135} -body {
    near [tpl diff_edge] 0.135
} -result 1

test template-8.7 {tpl.hvtp_y0 = 2.72 - hvtp.1 = 2.34; tpl.pfet_y0 = nwell 1.305 + difftap.8 0.18} -body {
    list [near [tpl hvtp_y1] 2.72] [near [tpl hvtp_y0] 2.34] [near [tpl pfet_y0] 1.485]
} -result {1 1 1}

test template-8.8 {tpl.pfet_wmax = 2.34 - 0.18 - 1.485 = 0.675} -body {
    near [tpl pfet_wmax] 0.675
} -result 1

test template-8.9 {gate contact rows: low from the n row, high from the PSDM band} -body {
    # low: 0.79 + max(licon.14 0.19, npc.4 0.09 + licon.15 0.1) = 0.98;
    # high: min(1.485 - licon.14 0.19, 1.355 - licon.9 0.11,
    # 1.485 - npc.4 0.09 - licon.15 0.1) = 1.245; each licon.1 high
    list [near [tpl row_low_y0] 0.98] [near [tpl row_low_y1] 1.15] \
        [near [tpl row_high_y0] 1.075] [near [tpl row_high_y1] 1.245]
} -result {1 1 1 1}

test template-8.9a {row pads: licon.8a above and below each row's contact} -body {
    list [near [tpl row_low_pad_y0] 0.90] [near [tpl row_low_pad_y1] 1.23] \
        [near [tpl row_high_pad_y0] 0.995] [near [tpl row_high_pad_y1] 1.325]
} -result {1 1 1 1}

test template-8.10 {tpl.sd_end = 0.055 + 0.17 + 0.04; tpl.sd_mid = 2*0.055 + 0.17; tpl.sd_gap = poly.2} -body {
    list [near [tpl sd_end] 0.265] [near [tpl sd_mid] 0.28] [near [tpl sd_gap] 0.21]
} -result {1 1 1}

test template-8.11 {li channel: tpl.nli_y1 = 0.98 - li.5 - li.3, tpl.pli_y0 = 1.245 + li.5 + li.3} -body {
    list [near [tpl nli_y1] 0.73] [near [tpl pli_y0] 1.495]
} -result {1 1}

test template-8.11a {the channel route sits on the track y 0.17 + 3 * 0.34} -body {
    near [tpl route_y] 1.19
} -result 1

test template-8.12 {edge distances: half of li.3, poly.2 and m1.2, on the grid upwards} -body {
    # 0.17 / 2 = 0.085; 0.21 / 2 = 0.105; 0.14 / 2 = 0.07.
    list [near [tpl li_edge] 0.085] [near [tpl poly_edge] 0.105] [near [tpl m1_edge] 0.07]
} -result {1 1 1}

test template-8.13 {every derived number is on the 0.005 um grid} -body {
    set off {}
    foreach n [lsort [array names rules::R tpl.*]] {
        if {[catch {ag::u $rules::R($n)}]} { lappend off $n }
    }
    set off
} -result {}

# --- gate contact rows and their NPC ---------------------------------------

# The MASKHINTS_NPC list last set on the stand-ins, in um
proc npc_hints {} {
    set v {}
    foreach c $magicstub::calls {
        if {[lindex $c 0] eq "property" && [lindex $c 1] eq "MASKHINTS_NPC"} { set v [lindex $c 2] }
    }
    return [lmap u $v { expr {$u * 0.005} }]
}

test template-9.1 {a gate contact row that is neither low nor high is refused} -setup fresh -body {
    inv_rows 0.15 0.15 0.42
    ag::gate_contact 0 [ag::beside 0 -1] middle
} -returnCodes error -match glob -result {*row 'middle' is neither low nor high*}

test template-9.2 {an empty row name is refused} -setup fresh -body {
    ag::row_y {}
} -returnCodes error -match glob -result {*is neither low nor high*}

test template-9.3 {a high-row contact stays inside the NPC band: no bump} -setup {fresh 5} -body {
    inv_rows 0.15 0.15 0.42
    ag::gate_contact 0 [ag::beside 0 -1] high
    lmap v [npc_hints] { format %.3f $v }
} -result {0.000 0.975 2.300 1.345}

test template-9.4 {a low-row contact adds an NPC bump licon.15 round it, down to 0.88} -setup {fresh 5} -body {
    inv_rows 0.15 0.15 0.42
    ag::gate_contact 0 1.5 low
    lmap v [npc_hints] { format %.3f $v }
} -result {0.000 0.975 2.300 1.345 1.315 0.880 1.685 1.345}

test template-9.5 {two low-row bumps npc.2 - 0.005 apart merge; npc.2 apart they stay two} -body {
    set out {}
    foreach gap {0.265 0.27} {
        fresh 8
        inv_rows 0.15 0.15 0.42
        # Bump width = licon.1 + 2 * licon.15 = 0.37; contacts 0.37 + gap apart
        ag::gate_contact 0 1.5 low
        ag::gate_contact 0 [expr {1.5 + 0.37 + $gap}] low
        lappend out [expr {[llength [npc_hints]] / 4 - 1}]
    }
    set out
} -result {1 2}

test template-9.6 {a low-row bump npc.2 / 2 - 0.005 from the left edge is refused, at npc.2 / 2 accepted} -body {
    set out {}
    foreach x {0.315 0.32} {
        fresh 5
        inv_rows 0.15 0.15 0.42
        # bump x0 = x - licon.1 / 2 - licon.15
        lappend out [catch {ag::gate_contact 0 $x low} msg]
    }
    list $out [string match {*closer than 0.135 um to an edge*} $msg]
} -result {{1 0} 0}

test template-9.7 {a low-row contact read back from Magic: contact 0.98..1.15, NPC down to 0.88 round it, licon.15 clean} -body {
    set dir [agtest::tmpdir npc]
    set gds [file join $dir ag_test.gds]
    set contact [in_magic "
        ag::start ag_test 5
        ag::rows {{0.15 A 0.15 A 0.42}} {c:VGND c:Y} {c:VPWR c:Y}
        ag::gate_contact 0 1.5 low
        set b \[drawn polycont\]
        cd [list $dir]
        gds write ag_test
        set b
    "]
    set py [agtest::python]
    set script {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
top = ly.top_cells()[0]
npc = db.Region(top.begin_shapes_rec(ly.find_layer(95, 20))); npc.merge()
# the NPC under the contact's x range, lowest point
probe = db.Region(db.Box(1415, 0, 1585, 2720))
low = (npc & probe).bbox()
print("npc %.3f %.3f" % (low.bottom * ly.dbu, low.top * ly.dbu))
}
    lassign [agtest::run $py -c $script $gds] code out
    if {$code != 0} { error "reading the GDS failed: $out" }
    lassign [agtest::run $py [agtest::path studies seam maskcheck.py] $gds] mcode mout
    regexp -line {^licon.15 \S+ (\d+)$} $mout -> markers
    list [lmap u $contact { format %.3f [expr {$u * 0.005}] }] [string trim $out] $mcode $markers
} -result {{1.415 0.980 1.585 1.150} {npc 0.880 1.345} 0 0}

# --- placement: width, diffusion spacing, slots ------------------------------

test template-10.1 {ag::sites: one column of 0.15 um needs 3 sites, of 0.35 um too; five of 0.35 um (3.75 um) 9} -body {
    list [ag::sites {{0.15 A 0.15 A 0.42}} {c:VGND c:Y} {c:VPWR c:Y}] \
        [ag::sites {{0.35 A 0.15 A 0.42}} {c:VGND c:Y} {c:VPWR c:Y}] \
        [ag::sites [lrepeat 5 {0.35 A 0.15 A 0.42}] {c:VGND c:Y c:VGND c:Y c:VGND c:Y} {c:VPWR c:Y c:VPWR c:Y c:VPWR c:Y}]
} -result {3 3 9}

# Two nfets with a pfet-only column between: the n diffusions must keep
# difftap.3, which a contacted gap each side (0.28 + 0.15 + 0.28 less two
# diffusion ends) does not
proc split_rows {} {
    ag::rows {{0.15 A 0.15 A 0.42} {0.15 - 0.15 B 0.42} {0.15 C 0.15 C 0.42}} \
        {c:VGND c:Y c:Z c:VGND} {c:VPWR c:Y c:Z c:VPWR}
}
test template-10.2 {a slot grows until two n diffusions keep exactly difftap.3} -setup {fresh 6} -body {
    split_rows
    set xs {}
    foreach r [magicstub::painted ndiff] { lappend xs [lindex $r 0] [lindex $r 2] }
    set xs [lsort -integer -unique $xs]
    # ends of the two pieces: first piece ends before the second starts
    set gaps {}
    for {set i 1} {$i < [llength $xs]} {incr i} { lappend gaps [expr {[lindex $xs $i] - [lindex $xs $i-1]}] }
    expr {[tcl::mathfunc::max {*}$gaps] * 0.005}
} -result 0.27

test template-10.3 {slots that do not fit their devices are refused} -body {
    set out {}
    foreach {n p} {
        {c:VGND -} {c:VPWR c:Y}
        {c:VGND c:Y} {c:VPWR s}
        {c:VGND c:Y c:Z} {c:VPWR c:Y c:Z}
    } {
        fresh 5
        set cols [expr {[llength $n] == 3 ? {{0.15 A 0.15 A 0.42} {0.15 - 0.15 B 0.42}} : {{0.15 A 0.15 A 0.42}}}]
        catch {ag::rows $cols $n $p} msg
        lappend out $msg
    }
    set out
} -match glob -result {{*n slot 1 has a device beside it but no diffusion*} {*p slot 1 ('s') needs a device on each side*} {*n slot 2 has a contact but no device beside it*}}

test template-10.4 {a jog across a gate to a contacted slot is refused} -setup fresh -body {
    inv_rows 0.15 0.15 0.42
    ag::jog n 0 1
} -returnCodes error -match glob -result {*n slot 1 holds a contact*}

# --- the poly track above the p row -----------------------------------------

test template-11.1 {the poly track fits pfets of 0.64 um and is refused for 0.645 um} -body {
    set out {}
    foreach wp {0.64 0.645} {
        fresh 5
        ag::rows [list [list 0.15 A 0.15 A $wp] {0.15 - 0.15 B 0.42} [list 0.15 A 0.15 A $wp]] \
            {c:VGND c:Y c:Z c:VGND} {c:VPWR c:Y c:Z c:VPWR}
        lappend out [catch {ag::poly_track {0 2}} msg]
    }
    list $out [string match {*too close to the top edge*} $msg]
} -result {{0 1} 1}

test template-11.2 {the poly track sits poly.2 above the highest end cap: 1.485 + 0.55 + 0.13 + 0.21} -setup {fresh 5} -body {
    ag::rows {{0.15 A 0.15 A 0.55} {0.15 - 0.15 B 0.42} {0.15 A 0.15 A 0.42}} \
        {c:VGND c:Y c:Z c:VGND} {c:VPWR c:Y c:Z c:VPWR}
    lmap v [ag::poly_track {0 2}] { format %.3f $v }
} -result {2.375 2.525}

test template-11.3 {a poly track through a column with no pfet is refused} -setup {fresh 5} -body {
    ag::rows {{0.15 A 0.15 - 0.42} {0.15 A 0.15 A 0.42}} {c:VGND c:Y c:VGND} {- c:VPWR c:Y}
    ag::poly_track {0 1}
} -returnCodes error -match glob -result {*column 0 has no pfet*}

# --- finger counts ----------------------------------------------------------

test template-12.1 {finger counts: 0, 5, 2.5 and a word are refused for 1..4; 1 and 4 are accepted} -body {
    set out {}
    foreach v {0 5 2.5 two 1 4} {
        set rules::R(size.test.np) $v
        lappend out [catch {ag::fingers size.test.np 1 4}]
    }
    unset rules::R(size.test.np)
    set out
} -result {1 1 1 1 0 0}

test template-12.2 {a refused finger count names the key, its value and the range} -body {
    set rules::R(size.test.np) 5
    catch {ag::fingers size.test.np 1 4} msg
    unset rules::R(size.test.np)
    set msg
} -result {ag: size.test.np = 5 is outside 1..4, the finger counts this cell script draws}

# --- met1 joins of diffusion contacts ----------------------------------------

proc two_rows {wp0 wp1} {
    ag::rows [list [list 0.15 A 0.15 A $wp0] [list 0.15 A 0.15 A $wp1]] \
        {c:VGND c:Y c:VGND} {c:VPWR c:Y c:VPWR}
}

test template-13.1 {a met1 join of one contact is refused} -setup {fresh 5} -body {
    two_rows 0.42 0.42
    ag::m1_join n {0}
} -returnCodes error -match glob -result {*needs two contacts or more*}

test template-13.2 {a met1 join of contacts on two nets is refused, in both orders} -setup {fresh 5} -body {
    two_rows 0.42 0.42
    list [catch {ag::m1_join n {0 1}} a] $a [catch {ag::m1_join n {1 2}} b] $b
} -result {1 {ag: a met1 join at n slots 0 1 joins nets VGND and Y} 1 {ag: a met1 join at n slots 1 2 joins nets Y and VGND}}

test template-13.3 {a met1 join of p contacts on pfets 0.42 and 0.55 um wide is refused, in both orders} -setup {fresh 5} -body {
    two_rows 0.42 0.55
    list [catch {ag::m1_join p {0 2}} a] [catch {ag::m1_join p {2 0}} b] $b
} -result {1 1 {ag: p contacts at slots 2 0 are not at one height}}

test template-13.4 {a met1 join of two n contacts: an mcon on each, met1 m1.1 wide between their centres} -setup {fresh 5} -body {
    two_rows 0.42 0.42
    set rail_mcons [llength [magicstub::painted viali]]
    ag::m1_join n {0 2}
    set x0 [ag::contact_centre n 0]
    set x2 [ag::contact_centre n 2]
    lassign [ag::contact n 0] net cx0 cy0 cx1 cy1
    set yc [expr {($cy0 + $cy1) / 2.0}]
    set h [expr {[rules::get m1.1] / 2.0}]
    set strip [list [ag::u [expr {$x0 - $h}]] [ag::u [rules::grid [expr {$yc - $h}]]] \
                   [ag::u [expr {$x2 + $h}]] [ag::u [rules::grid [expr {$yc + $h}]]]]
    list [expr {[llength [magicstub::painted viali]] - $rail_mcons}] [expr {$strip in [magicstub::painted metal1]}]
} -result {2 1}

# --- the well and substrate tap (ag::tap, ag::tap_gap, ag::via_wide) ---------

# Start a cell of n sites on the stand-ins and draw a tap over x0..x1
proc tapped {sites x0 x1} {
    magicstub::reset
    ag::start ag_test $sites
    ag::tap $x0 $x1
}
# A layer's hints in um, sorted
proc hints_um {layer} {
    set out {}
    foreach {a b c d} $ag::hints($layer) {
        lappend out [lmap v [list $a $b $c $d] { format %.3f [expr {$v * 0.005}] }]
    }
    lsort -real -index 0 [lsort -real -index 1 $out]
}

test template-14.1 {ag::tap_gap = licon.1 + 2 * difftap.3 = 0.71; with nsd.1 at 0.5, nsd.1 + 2 * psd.5a = 0.75 binds} -body {
    set first [ag::tap_gap]
    set saved [rules::get nsd.1]
    set rules::R(nsd.1) 0.5
    try {
        set second [ag::tap_gap]
    } finally {
        set rules::R(nsd.1) $saved
    }
    list [near $first 0.71] [near $second 0.75]
} -result {1 1}

test template-14.2 {a tap gap 0.005 um under ag::tap_gap is refused, ag::tap_gap is accepted} -body {
    set g [ag::tap_gap]
    set short [catch {tapped 8 1.0 [expr {1.0 + $g - 0.005}]} msg]
    tapped 8 1.0 [expr {1.0 + $g}]
    list $short [string match "ag: a tap needs a gap of*" $msg]
} -result {1 1}

test template-14.3 {a tap with a word for an edge is refused} -body {
    tapped 8 one 2.0
} -returnCodes error -match glob -result {*}

test template-14.4 {a tap cuts the NSDM, PSDM and LVTN bands at its implants and adds the kit tap's four pieces} -body {
    tapped 8 1.0 1.71
    list [hints_um NSDM] [hints_um PSDM] [hints_um LVTN]
} -result [list \
    {{0.000 -0.190 1.125 1.015} {1.125 -0.190 1.585 0.190} {1.125 1.395 1.585 2.530} {1.585 -0.190 3.680 1.015}} \
    {{0.000 1.355 1.125 2.910} {1.125 0.190 1.585 0.975} {1.125 2.530 1.585 2.910} {1.585 1.355 3.680 2.910}} \
    {{0.260 0.190 1.125 0.970} {1.585 0.190 3.420 0.970}}]

test template-14.5 {two taps given right to left cut the bands as given left to right} -body {
    magicstub::reset
    ag::start ag_test 12
    ag::tap 1.0 1.71
    ag::tap 3.0 3.71
    set forward [list [hints_um NSDM] [hints_um PSDM] [hints_um LVTN]]
    magicstub::reset
    ag::start ag_test 12
    ag::tap 3.0 3.71
    ag::tap 1.0 1.71
    expr {[list [hints_um NSDM] [hints_um PSDM] [hints_um LVTN]] eq $forward}
} -result 1

test template-14.6 {a tapped cell numbers VGND and VPWR without VNB and VPB, and refuses a VNB port} -body {
    tapped 8 1.0 1.71
    ag::port_order {VGND VPWR}
    tapped 8 1.0 1.71
    catch {ag::port_order {VGND VNB VPWR}} msg
    set msg
} -result {ag: port 'VNB' has no label}

test template-14.7 {a wide via's met1 pad is m1.5 each side along x and m1.4 along y: 0.29 by 0.23 um} -setup fresh -body {
    lassign [ag::via_wide 1.0 1.0] x0 y0 x1 y1
    list [near [expr {$x1 - $x0}] 0.29] [near [expr {$y1 - $y0}] 0.23]
} -result {1 1}

agtest::finish
