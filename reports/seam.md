# Seam study: ag_ cells in mirrored rows beside the kit's cells

All figures below were printed by `make seam` at commit d3bba03 (the cells
at the sizing study's chosen sizes, ag_nand2_1 with two nfet fingers a
series device); its run time there was 127 s on 8 cores. That target runs
`$(PYTHON_EXE) studies/seam/seam.py` and also writes the figures to
build/seam/summary.json, which is never committed. Tools: KLayout 0.30.8 in batch mode (Python module 0.30.12), the
kit's deck release 2024.2.11_01.09 with FEOL and BEOL on, and Magic 8.3.629
with the kit's magicrc. The kit is sky130_fd_sc_hd at commit 2a8fc29.
Rule names follow the SkyWater SKY130 periphery rules.

## Arrays

- **(a) Checkerboards.** Built for each of ag_inv_1, ag_nand2_1 and
  ag_xor2_1 with each of tapvpwrvgnd_1, fill_1, decap_3, dfrtp_2 and inv_1.
  - About VPWR: row 0 (R0) is kit | ag, and row 1 is mirrored (MX) about
    y = 5.44 and reads ag | kit.
  - About VGND: the second row is mirrored below y = 0.
  - The two kit cells meet at one corner. The script checks this, and checks
    that every placed cell has its nwell on its row's VPWR rail.
  - Both left/right orders are built, with the ag_ cell and the kit cell each
    as is or flipped (MY). That makes 16 arrays per pair and 240 in all.
  - Each pair's 16 arrays sit 10 um apart in one flattened GDS. Every deck
    marker is assigned to its array, and a marker that lands in no array
    fails the study.
- **(b) Band-free copies.** The same 240 arrays, built from a copy of each ag_
  GDS with its HVTP (78/44) removed. This is the DR-1 case.
- **(c) The kit's pair.** sky130_fd_sc_hd__dfrtp_2 beside
  sky130_fd_sc_hd__tapvpwrvgnd_1, in both orders with each cell as is or
  flipped: 8 arrangements. The cited source for this pair is "PSDM width
  error at a tap and flop seam (precheck thread in the Magic channel)".
- **(d) Mask distances.** studies/seam/maskcheck.py runs on every array of
  (a). It checks lvtn.3a, lvtn.4b, lvtn.9, hvtp.4 and licon.15, which
  neither the kit's KLayout deck nor Magic's tech file states on drawn
  masks (the deck's lvtn.1a and lvtn.2 run in (a)). It uses KLayout's DRC
  engine and reads its limits from the rule table (rules/sky130.tcl, through
  `rules::get`).

## Results

| case | arrays | clean | markers per rule |
| --- | --- | --- | --- |
| (a) banded, kit deck | 240 | 240 | none in any rule |
| (b) band-free, about VPWR | 120 | 0 (all flagged, as expected) | hvtp.1: 240, hvtp.2: 240 (2 + 2 in every array, at the kit-to-kit corner on VPWR) |
| (b) band-free, about VGND | 120 | 120 | none: the kit's HVTP lies only on the VPWR side, so this half is a control |
| (d) maskcheck on (a) | 240 | 240 | none |

The study's gate (its exit status) passed. Every run completed and parsed,
(a) and (d) are clean, and every VPWR array of (b) fails as DR-1 says it
should.

Closest approach found by (d) over all 240 arrays. The limits come from the
rule table.

| rule | limit | closest | where |
| --- | --- | --- | --- |
| lvtn.3a | 0.18 | 0.425 | LVTN to a kit nfet gate across VGND (0.515 with tap and fill) |
| lvtn.4b | 0.18 | 0.180 | ag_ nfet gate in its own LVTN (drawn to the limit) |
| lvtn.9 | 0.38 | 0.382 | ag_ LVTN corner to the HVTP of a kit neighbour in the same row |
| hvtp.4 | 0.18 | 0.185 | ag_ pfet gate below its own HVTP band (ag_nand2_1's 0.67 um pfet fingers; a 0.675 um pfet would sit exactly at the limit) |
| licon.15 | 0.1 | 0.100 | ag_ gate contacts in their NPC band (drawn to the limit: the template's high row, tpl.row_high_y0), and the kit's own poly contacts alike |

(d) judges every poly contact in the arrays, the kit's (decap_3, dfrtp_2,
inv_1) as well as the ag_ cells', and flags none.

## The kit's pair (reported, not gated)

The pair was checked three ways in all 8 arrangements (both orders, each cell
as is or flipped):

- the deck on the GDS as read (the read-only merge);
- the deck on the GDS that Magic reads (without `gds readonly true`) and
  writes again;
- Magic's own DRC under drc(full), using `drc euclidean on`, `drc check`,
  `drc catchup` and `drc count total`.

All three gave 0 markers in every arrangement. Magic's rewrite really did
change the masks: merged shapes went from 1 to 4 in HVTP, 1 to 8 in NPC and
2 to 3 in PSDM, and NSDM was reshaped. So the known PSDM width error was not
reproduced with this kit, deck and Magic.

## Not run

- The deck's OFFGRID, SEAL and FLOATING_MET switches.
- Magic DRC on the arrays of (a) and (b).
- LVS and extraction.
- ag_ | ag_ pairs. The sign-off command covers these.
- Kit neighbours other than the five above.
- The kit's pair in mirrored rows, and the pair as a flow's Magic would
  assemble it from the kit's own Magic views.
- Mask rules other than the five in (d), for example HVTP enclosure of a
  pfet.

The deck reads its top cell from the variable `top_cell` (`-rd top_cell=`).
A variable named `topcell` is ignored. Every GDS here has one top cell, and
the study checks the report's top cell name.

Tests: tests/seam.test runs maskcheck on cases that
tests/cases/seam/gen_cases.py writes. For lvtn.3a, lvtn.4b, lvtn.9, hvtp.4
and licon.15, a case exactly at the limit is clean and one 0.005 um past it
is flagged. A poly contact with no NPC is flagged, and a diffusion contact
outside NPC, which licon.15 does not concern, is clean. A missing input, a
file that is not GDS, a truncated GDS and a rule missing from the table all
fail. The file also runs the DR-1 checkerboard of ag_inv_1 with
tapvpwrvgnd_1.
