# Sizing study: ag_inv_1, ag_nand2_1, ag_xor2_1 at 0.5 V

The three cells are sized for the least worst-arc delay at ss, area second,
because the accumulator's 2000 ns period at ss binds every path
(architecture sections 5 and 9). This report gives you the chosen sizes
beside the old ones, how the study chose them, the xor2's new circuit and
layout, and the timing ledger of the accumulator at ss with its path probe.
Every figure is planning data for the characteriser; none is a Liberty value.

## Runs

| figures | command | commit | CPU |
|---|---|---|---|
| new cells, extracted | `make sizing-extracted` | 75d81fd | 4.6 CPU-minutes |
| old cells, extracted (the drawing at 5dafbef, netlists from `signoff extract` at that commit) | `benches/sizing/sizing.py extracted FOLDER` | afe9b5d | 8.7 CPU-minutes |
| candidates (schematic with the drawn cells' extracted wiring) | `make sizing` | 6a9772f | 22.3 CPU-minutes |
| ledger and path probe | `make path` | 75d81fd | 10.6 CPU-minutes |
| path probe again: each structure's clock; every other ledger figure below came out the same | `$PYTHON_EXE benches/sizing/path.py --build build/h-path --extracted build/extracted --jobs 2` | f0dc4bc with uncommitted changes (path.py's clock per structure) | 10.3 CPU-minutes |
| second simulations again: the delay from the waveform crossings; the other figures came out the same | `$PYTHON_EXE benches/sizing/sizing.py check build/extracted --corner ss --build build/h-sizing-check` | 01a3abb with uncommitted changes (sizing.py's waveform crossings) | 0.3 CPU-minutes |

The candidate run at 6a9772f read the wiring of the cells as redrawn at
that commit, whose ag_inv_1 had nfet L 0.42; 75d81fd changed only that length
(see ag_inv_1 below). ngspice 45, one thread a run, at most three runs at once
(two in the path probe's second run).

## Chosen and old, on the extracted netlists

Bench: the cell drives FO2 or FO4 copies of its own switching input plus a
routed wire of 1 fF (the review probe's figure for a net, architecture
section 9), from a driver that carries the same load; delay 50% to 50%, the
worst rise and the worst fall over the arcs; every copy is the extracted
netlist. Energy is drawn from the cell's own VPWR per output transition under
FO4, load included. Input capacitance is the charge from the source over the
swing, at ss.

| cell | sizing | sites | C in fF | ss FO4 rise/fall ns | ratio | tt FO4 rise/fall ns | energy fJ (ss) |
|---|---|---|---|---|---|---|---|
| ag_inv_1 | old: n 1x0.42/0.18, p 1x0.55/0.15 | 3 | A 1.19 | 353.7 / 393.9 | 1.11 | 101.1 / 121.0 | 0.86 |
| ag_inv_1 | new: n 1x0.42/0.35, p 4x0.55/0.15 | 6 | A 3.10 | 147.6 / 182.9 | 1.24 | 54.7 / 69.0 | 1.95 |
| ag_nand2_1 | old: n 1x0.42/0.25 a device, p 1x0.42/0.15 | 4 | A 1.25, B 1.15 | 406.1 / 456.9 | 1.13 | 124.2 / 144.2 | 0.91 |
| ag_nand2_1 | new: n 2x0.42/0.35 a device, p 3x0.67/0.15 | 9 | A 3.73, B 3.67 | 198.5 / 246.8 | 1.24 | 76.0 / 98.0 | 2.57 |
| ag_xor2_1 | old: nor2 into a21oi, 10 devices | 10 | A 2.70, B 3.02 | 1905.4 / 2266.2 | 1.19 | 532.4 / 519.7 | 2.25 |
| ag_xor2_1 | new: four nand2, n L 0.50, p 0.55 | 26 | A 4.45, B 4.03 | 579.5 / 584.3 | 1.01 | 222.8 / 233.2 | 4.90 |

Notation: `n 2x0.42/0.35` is two nfet_01v8_lvt fingers of W 0.42 um at
L 0.35 um; `p 3x0.67/0.15` likewise for pfet_01v8. The worst-arc delay at ss
drops 2.2 times for the inverter, 1.9 times for the nand2 and 3.9 times for
the xor2; each costs 2 to 2.6 times the sites and 2.2 to 2.8 times the energy
at its own FO4. At FO2 the new cells give at ss: inverter 90.7/106.4 ns,
nand2 131.5/153.4 ns, xor2 476.6/453.7 ns.

The schematic with extracted wiring, which the study ranks candidates on,
comes out faster than the extracted netlist of the same drawing: at ss FO4 by
13% for the xor2 (516.1 against 584.3 ns), 17% for the inverter and 19% for
the nand2. The ranking of near candidates is only as good as that model.

### ag_inv_1

| device | type | W um, all fingers | L um | fingers | D G S B |
|---|---|---|---|---|---|
| MN0 | nfet_01v8_lvt | 0.42 | 0.35 | 1 | Y A VGND VNB |
| MP0 | pfet_01v8 | 2.20 | 0.15 | 4 | Y A VPWR VPB |

The study picked nfet L 0.42 (151.1 ns, ratio 1.23 at schematic level). Drawn
and extracted, that inverter measured 142.5/179.3 ns at ss, ratio 1.26, over
the 1.25 limit. The cell is drawn with the study's passing candidate at
L 0.35 instead (156.0 ns at schematic level, 3% slower), whose extracted
ratio is 1.24. Four pfet fingers is the most the cell script draws; in the
study three fingers are 10% slower than four at L 0.35, so a fifth would
gain less.

### ag_nand2_1

| device | type | W um, all fingers | L um | fingers | D G S B |
|---|---|---|---|---|---|
| MNA | nfet_01v8_lvt | 0.84 | 0.35 | 2 | Y A stack VNB |
| MNB | nfet_01v8_lvt | 0.84 | 0.35 | 2 | stack B VGND VNB |
| MPA | pfet_01v8 | 2.01 | 0.15 | 3 | Y A VPWR VPB |
| MPB | pfet_01v8 | 2.01 | 0.15 | 3 | Y B VPWR VPB |

A sits next to the output; B is the worst arc at both corners. The nfets
fold as stack -A- Y -A- stack -B- VGND -B- stack, so A and B each keep one
unbroken poly bar; one met1 strip over the n row joins the three stack
contacts, because li cannot pass the Y drain that rises to the channel
route between them.

### ag_xor2_1

The old xor2 (nor2 into a21oi) had series pfet stacks of two, the slowest
structure at ss. The study compared three circuits at schematic level (best
candidate of each, FO4 at ss; input capacitance at ss):

| circuit | columns | worst ns | ratio | C A / C B fF | passes |
|---|---|---|---|---|---|
| nor2 into a21oi (old circuit, re-sized) | 17 | 762.3 | 1.01 | 5.24 / 5.76 | yes |
| four nand2 | 18 | 516.1 | 1.01 | 4.19 / 3.85 | yes |
| pass gates with input inverters and a restoring inverter | 14 | 444.7 | 1.39 | 4.80 / 10.74 | no: ratio |

The pass-gate circuit has the least worst-arc delay, but none of its
variants balances (nine exploratory variants gave 1.35 to 1.47), and its B
pin drives the pass gates' sources, so B sees the inner node and the
restoring inverter whenever a gate conducts: 10.7 fF. The cell is four nand2
gates, with no series pfet anywhere:

| stage | output | inputs, next to the output first | pfet fingers a device |
|---|---|---|---|
| 1 | mid = !(A & B) | B, A | 2 |
| 2 | side_a = !(mid & A) | mid, A | 2 |
| 2 | side_b = !(B & mid) | B, mid | 2 |
| 3 | X = !(side_a & side_b) | side_a, side_b | 3 |

All nfets are one finger of 0.42 um at L 0.50, all pfets 0.55 um at L 0.15.
The pfets stay at 0.55 um because mid's two gate groups are joined by a poly
track above the p row, which leaves no room for 0.67 um fingers; the study's
xor2 candidates are held to what the script draws (0.55 um, one to three
fingers a stage).

Layout. Two rows of gate contacts are built (rule table part 3,
`ag::gate_contact` with row `low` or `high`, NPC extended by a mask hint
around a low contact), but the kit's rules leave the rows only 0.095 um
apart: the low row is bound by licon.14 and npc.4 with licon.15 above the
nfets, the high row by licon.9 to the flush PSDM. Their poly pads overlap in
height, so neighbouring contacts keep poly.2 in x in either row and
staggering gains no pitch; columns at L 0.35 or more already take contacts
at the contacted pitch. The cells use the high row. Instead, A and B are each
one poly bar with one contact, mid's gates join in poly above the p row, and
side_b reaches the output stage on li1. Two inner routes stay in met1, each
because li cannot pass the A and B contacts and the other routes in the
channel: side_a (from its pfet drains, over the p row, to the output stage's
gate contact) and mid (from its nfet drain, over the n row, to its gate
contact). Extracted wiring (sum of the Cw lines on each net, at 75d81fd):

| net | new fF | old fF | the kit's xor2_1 fF |
|---|---|---|---|
| A | 0.99 | 1.14 | 0.52 |
| B | 0.97 | 1.52 | 0.82 |
| X | 0.74 | 0.35 | 0.57 |
| mid | 3.45 | | |
| side_a | 2.67 | | |
| side_b | 1.22 | | |

At one pfet finger a stage the same script gave A 0.59 and B 0.69 fF; the
second fingers of mid and the sides lengthen the poly bars. mid and side_a
carry most of the inner wiring, so moving their routes is where the next
cut in delay is.

## How the study chooses

- Candidates at schematic level: the kit's device models with xschem's
  default diffusion geometry, and on every signal net the wiring that
  `signoff extract` gave the drawn cell (the sum of the Cw lines touching the
  net, lumped to ground). The old xor2 circuit takes the wiring of its
  drawing at 5dafbef; the pass-gate circuit, never drawn, takes the mean of
  the drawn cells' nets of each kind (input 0.98, output 0.59, inner
  0.78 fF).
- Passes: settled within 5% of each rail at the end of each half period at
  tt and ss; the worst rise over the worst fall (or the inverse) at most 1.25
  at ss FO4; the maximum time step at most 1/20 of the fastest input slew.
- Choice: the least worst-arc delay at ss FO4; among candidates within 5% of
  it, the fewest poly columns (one nfet and one pfet finger a column), then
  the lesser delay.
- Candidate ranges: inverter nfet L 0.25 to 0.50, one or two nfet fingers,
  one to four pfet fingers of 0.55 or 0.67 um; nand2 nfet L 0.25, 0.35 or
  0.50, one or two nfet fingers a series device, one to three pfet fingers of
  0.55 or 0.67 um an input; the xor2 circuits as listed below. pfets stay at
  L 0.15: pfet_01v8 loses fast with length at 0.5 V.

Second simulations on the extracted inverter at ss, FO4, printed by
`make sizing-extracted` at 75d81fd and, with the waveform row, by the check
run at 01a3abb (see Runs):

| figure | this bench | second method | limit |
|---|---|---|---|
| input capacitance | 3.10 fF (charge over the swing) | 3.10 fF (AC analysis integrated over the swing; 2.76 fF at mid-rail alone) | 10% |
| energy per transition | 1.952 fJ | 1.727 fJ = (4 x 3.10 fF + 1 fF + 0.40 fF output wiring) x VDD^2 / 2 | ratio 1.0 to 1.35 |
| FO4 delay rise/fall | 147.6 / 182.9 ns | 147.5 / 182.9 ns at a quarter of the time step | 2% |
| FO4 delay rise/fall | 147.6 / 182.9 ns (ngspice's measure lines) | 147.6 / 182.9 ns from the 50% crossings that the bench's own code reads from the run's written DUT input and output | 2 time steps (2.4 ns) |

The energy's excess over C V^2 / 2 is the cell's own drain charge and its
short-circuit current. The run at a quarter of the step shares the measure
lines, so a wrong measure line would pass it; the waveform crossings do not
use them.

## Timing ledger at ss

The ledger comes from one schematic-level probe of the whole flop-adder-flop
path (`make path` at 75d81fd, `build/path/ledger.md`). These
are planning figures: the flops and the cells not drawn yet (nor2, a21oi,
o21ai, a22oi, the clock driver) are netlists drawn for this probe only, sized
as the drawn cells are; the three drawn cells are their committed CDL with
their extracted wiring. For each structure the probe runs the worst of a few
hand-chosen paths from the launching flop's CLK pin to the capturing flop's
D, with every adder gate that reads a path net in place, measures setup by
the 10% criterion (second review, case 4), and runs the path once at the
2000 ns period to see that the capturing flop takes the right value.

| structure | sum at ss ns | at tt ns | against 1800 ns | right value at 2000 ns, ss |
|---|---|---|---|---|
| (a) ripple carry of a21oi and inverter pairs | 3463.7 | 1519.2 | 1663.7 over | no |
| (b) Kogge-Stone carry, three levels, o21ai, a21oi, o21ai; sum xor2, then nor2 with clr | 1916.3 | 815.9 | 116.3 over | yes |
| (c) dual-rail Kogge-Stone carry from Q and Q_N; sum and clr in one a22oi | 1797.6 | 760.0 | 2.4 under | yes |

The ledger closes only with (c), and by 2.4 ns: the 10% left for extraction
is all the margin there is. (b) misses by 116.3 ns; its sum xor2 takes the
late carry through three nand2 stages (352.2 ns), where (c)'s a22oi takes
206.4 ns.
The flop is the largest share of either path, and in (c) the clock edge
alone is 303.1 ns: on 18 dfxbp clock pins the probe's ag_inv_4-sized driver
gives (c) the slowest clock of the three (table under Conditions of the
probe), so a stronger clock driver is the next lever after the flop itself.

### (c), the structure the ledger names

level 0 nor2 (g from Q_N, propagate complement from Q) and nand2 (the other rails); each level both rails, a21oi from the true rails and o21ai from the complements; sum a22oi of (x | clr, carry) and (!x | clr, carry complement).

Worst path at ss: in[5] propagate through nor2, nor2, nand2, launched fall (b5 -> pn5_5 -> p6_5 -> pn6_3 -> g6_0 -> d7), at D 1339.1 ns after the CLK pin; the first two rows together are CLK-to-Q.

| stage | cell | fanout | ss ns | tt ns |
|---|---|---|---|---|
| clock edge: CLK pin to the local clock | ag_dfxbp_1 |  | 303.1 | 131.4 |
| local clock to Q | ag_dfxbp_1 | 4 | 251.9 | 106.7 |
| pn5_5 (from B) | ag_nor2_1 | 3 | 198.3 | 86.9 |
| p6_5 (from B) | ag_nor2_1 | 2 | 172.5 | 74.2 |
| pn6_3 (from A) | ag_nand2_1 | 1 | 84.7 | 35.3 |
| g6_0 (from A1) | ag_o21ai_1 | 1 | 122.3 | 50.8 |
| d7 (from A2) | ag_a22oi_1 | 1 | 206.4 | 77.1 |
| setup, D rise (10 % criterion) | ag_dfxbp_1 |  | 395.9 | 170.2 |
| skew allowance |  |  | 62.6 | 27.5 |
| **sum** | | | **1797.6** | 760.0 |

Cells (c) needs beyond the twelve of architecture section 9, each with its
share of the path at ss (each is a pending row until it is drawn):

| cell | share at ss ns | share |
|---|---|---|
| ag_a22oi_1 | 206.4 | 11 % |
| ag_dfxbp_1 | 950.9 | 53 % |
| ag_o21ai_1 | 122.3 | 7 % |

### (b), with the xor2 on the late carry

level 0 nand2 (g complement) and nor2 (propagate complement); levels 1 and 3 o21ai, level 2 a21oi, as the polarity alternates; sum xor2 of the carry (A) and x or its complement (B), then nor2 with clr.

Worst path at ss: in[5] propagate through nor2, nor2, nand2, launched rise (b5 -> pn5_5 -> p6_5 -> pn6_3 -> g6_0 -> sn7 -> d7), at D 1511.3 ns after the CLK pin; the first two rows together are CLK-to-Q.

| stage | cell | fanout | ss ns | tt ns |
|---|---|---|---|---|
| clock edge: CLK pin to the local clock | ag_dfxtp_1 |  | 241.3 | 103.7 |
| local clock to Q | ag_dfxtp_1 | 3 | 172.3 | 72.8 |
| pn5_5 (from B) | ag_nor2_1 | 3 | 180.6 | 75.9 |
| p6_5 (from B) | ag_nor2_1 | 2 | 175.9 | 76.2 |
| pn6_3 (from A) | ag_nand2_1 | 1 | 115.1 | 51.8 |
| g6_0 (from A1) | ag_o21ai_1 | 1 | 158.1 | 70.0 |
| sn7 (from A) | ag_xor2_1 | 1 | 352.2 | 153.1 |
| d7 (from A) | ag_nor2_1 | 1 | 115.9 | 37.7 |
| setup, D rise (10 % criterion) | ag_dfxtp_1 |  | 352.4 | 151.6 |
| skew allowance |  |  | 52.6 | 23.0 |
| **sum** | | | **1916.3** | 815.9 |

### Conditions of the probe

Clock at the 18 flop pins, each structure from its own path runs (its flops
load the driver), at the first launching edge; from the probe's second run
(see Runs). The ledger at 75d81fd gave (a)'s clock for all three.

| structure | ss 10-90 % ns | ss after the source ns | tt 10-90 % ns | tt after the source ns |
|---|---|---|---|---|
| (a) ripple | 408.1 | 284.7 | 184.5 | 126.7 |
| (b) Kogge-Stone | 408.6 | 284.8 | 184.9 | 126.7 |
| (c) dual-rail Kogge-Stone | 484.0 | 324.4 | 218.5 | 144.1 |

(c)'s worst path launches at the third edge, where its pins switch 1.0 ns
earlier than at the first; its skew allowance is taken at that edge.

- VDD 0.5 V, 25 C; the FET files of the kit's combined library, corner sections tt and ss; `set num_threads=1`; maximum time step 10 ns at ss, 5 ns at tt.
- Clock: ideal source, a table inverter, then an ag_inv_4-sized driver (four times the inverter) on 18 flop clock pins and 18 fF of wire.
- Wiring: the extracted cells' own Cw figures on their nodes; cells not drawn yet 0.165 fF per gate on an input and 0.314 fF per device terminal elsewhere; 1 fF of routed wire on each net between cells.
- Sizes of the drawn cells (ag_inv_1, ag_nand2_1, ag_xor2_1): their committed CDL, as drawn. Sizes of the others, fingers x finger W/L um: nor2 n 1x0.42/0.35, p 4x0.55/0.15; a21oi n 1x0.42/0.35, p 4x0.55/0.15; o21ai n 1x0.42/0.35, p_series 4x0.55/0.15, p_alone 2x0.55/0.15; a22oi n 1x0.42/0.35, p 4x0.55/0.15; clock n 4x0.42/0.35, p 12x0.55/0.15; dfxtp clock_n 1x0.42/0.35, clock_p 3x0.55/0.15, pass_n 1x0.42/0.35, pass_p 3x0.55/0.15, forward_n 1x0.42/0.35, forward_p 3x0.55/0.15, keep_n 1x0.42/0.35, keep_p 1x0.55/0.15; dfxbp clock_n 1x0.42/0.35, clock_p 3x0.55/0.15, pass_n 1x0.42/0.35, pass_p 3x0.55/0.15, forward_n 1x0.42/0.35, forward_p 3x0.55/0.15, keep_n 1x0.42/0.35, keep_p 1x0.55/0.15.
- Loads: every gate of the 8-bit adder that reads a path net is there, its other inputs tied to their logic values; the capturing flop's Q drives its gates in the adder; the launching flop's D comes from an ideal source.
- Worst path: the worst of the candidate paths listed, chosen by hand from the adder's structure; no search of every path was made.
- clr: folded into the sum's last stage (the nor2's B; in (c) through u and v, two stages ahead of the a22oi); its own path from the clr flop was not run.
- Setup: latest D at which CLK-to-Q has grown by at most 10 % over its value with D 1000 ns before the edge, D from the sum's last stage; 8 bisection steps in -700.0 to 500.0 ns around the edge (4.7 ns).
- Skew allowance: 10 % of the clock insertion delay (source to the local clock); the probe has one clock net and no mismatch, so it cannot measure skew.
- Capture: the capturing flop's Q read after the next edge against D settled; the clock period is 2000 ns throughout.

## What was not run

- The candidates are not drawn and extracted one by one: only the chosen
  sizing of each cell is, and the inverter's second choice. Of the xor2
  circuits only the four nand2 are drawn; the choice among circuits was made
  at schematic level, and the extracted comparison is with the old drawing.
- Corners tt and ss at 25 C only; no ff, no other temperature or supply, no
  mismatch. No leakage; no Liberty tables (the characteriser's issue).
- No comparison with the kit's inv_1, nand2_1 and xor2_1 beyond the xor2's
  wiring (the kit comparison's issue).
- The xor2's nand2 stages all use one nfet L; the side_b stack has the late
  input mid next to VGND, as drawn, not next to the output.

## Candidates

Every candidate of the run at 6a9772f, by worst arc at ss FO4, in ns; the
chosen one in bold. Half period and maximum time step per corner: inverter
ss 800/1.2, tt 350/0.6; nand2 ss 1000/1.9, tt 400/0.9; xor2: nor2 into a21oi
ss 3000/3.5, tt 1000/1.5, four nand2 ss 2000/4.3, tt 800/2, pass gates
ss 1800/1.8, tt 700/0.85.

### ag_inv_1

| candidate | columns | ss FO4 rise | ss FO4 fall | ss FO4 ratio | ss FO2 rise | ss FO2 fall | tt FO4 rise | tt FO4 fall | tt FO2 rise | tt FO2 fall | min in slew ss/tt | passes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| n 2x0.42/0.35; p 4x0.67/0.15 | 4 | 112.4 | 145.0 | 1.29 | 68.6 | 81.8 | 50.2 | 67.9 | 30.4 | 38.1 | 31.8/15.4 | no: ratio 1.290 at ss |
| n 2x0.42/0.42; p 4x0.67/0.15 | 4 | 112.1 | 145.6 | 1.30 | 68.5 | 81.4 | 50.5 | 69.1 | 30.6 | 38.4 | 29.5/14.8 | no: ratio 1.299 at ss |
| n 2x0.42/0.30; p 4x0.67/0.15 | 4 | 115.6 | 147.9 | 1.28 | 70.3 | 84.2 | 51.2 | 68.4 | 30.9 | 38.7 | 36.2/16.9 | no: ratio 1.279 at ss |
| n 1x0.42/0.50; p 4x0.67/0.15 | 4 | 117.5 | 149.2 | 1.27 | 71.1 | 86.2 | 52.6 | 69.3 | 31.6 | 39.8 | 44.5/21.0 | no: ratio 1.269 at ss |
| n 1x0.42/0.42; p 4x0.67/0.15 | 4 | 119.7 | 149.6 | 1.25 | 72.3 | 87.1 | 52.3 | 68.1 | 31.4 | 39.3 | 47.8/21.2 | no: ratio 1.250 at ss |
| n 2x0.42/0.50; p 4x0.67/0.15 | 4 | 114.2 | 149.9 | 1.31 | 69.7 | 83.1 | 51.8 | 71.8 | 31.4 | 39.6 | 29.0/14.9 | no: ratio 1.312 at ss |
| n 2x0.42/0.35; p 4x0.55/0.15 | 4 | 120.2 | 150.5 | 1.25 | 74.0 | 84.9 | 52.5 | 68.1 | 32.1 | 38.2 | 30.9/14.6 | no: ratio 1.252 at ss |
| **n 1x0.42/0.42; p 4x0.55/0.15** | 4 | 123.0 | 151.1 | 1.23 | 75.1 | 88.1 | 52.8 | 66.5 | 32.0 | 38.5 | 44.4/19.5 | yes |
| n 1x0.42/0.50; p 4x0.55/0.15 | 4 | 121.7 | 151.4 | 1.24 | 74.3 | 87.7 | 53.3 | 67.9 | 32.3 | 39.1 | 41.5/19.3 | yes |
| n 2x0.42/0.42; p 4x0.55/0.15 | 4 | 120.9 | 152.0 | 1.26 | 74.5 | 85.0 | 53.1 | 69.6 | 32.5 | 38.7 | 29.0/14.1 | no: ratio 1.257 at ss |
| n 2x0.42/0.30; p 4x0.55/0.15 | 4 | 122.4 | 152.7 | 1.25 | 75.2 | 86.9 | 53.0 | 68.2 | 32.4 | 38.6 | 34.7/15.9 | yes |
| n 1x0.42/0.35; p 4x0.67/0.15 | 4 | 127.0 | 155.8 | 1.23 | 76.5 | 91.5 | 53.5 | 68.6 | 32.0 | 39.9 | 56.2/22.9 | yes |
| n 1x0.42/0.35; p 4x0.55/0.15 | 4 | 128.9 | 156.0 | 1.21 | 78.5 | 91.8 | 53.6 | 66.7 | 32.5 | 38.9 | 51.7/20.9 | yes |
| n 2x0.42/0.50; p 4x0.55/0.15 | 4 | 123.9 | 157.1 | 1.27 | 76.2 | 87.1 | 54.8 | 72.6 | 33.4 | 40.1 | 28.7/14.3 | no: ratio 1.268 at ss |
| n 2x0.42/0.25; p 4x0.67/0.15 | 4 | 126.3 | 157.9 | 1.25 | 76.3 | 91.0 | 55.0 | 71.5 | 33.0 | 40.9 | 47.4/20.9 | yes |
| n 2x0.42/0.25; p 4x0.55/0.15 | 4 | 131.3 | 161.4 | 1.23 | 80.1 | 93.1 | 56.2 | 70.7 | 34.1 | 40.5 | 44.5/19.4 | yes |
| n 1x0.42/0.42; p 3x0.67/0.15 | 3 | 128.2 | 162.6 | 1.27 | 79.1 | 95.3 | 55.2 | 73.1 | 33.8 | 42.5 | 44.9/20.0 | no: ratio 1.269 at ss |
| n 1x0.42/0.50; p 3x0.67/0.15 | 3 | 127.3 | 163.4 | 1.28 | 78.5 | 95.0 | 55.9 | 74.8 | 34.2 | 43.1 | 42.3/19.8 | no: ratio 1.284 at ss |
| n 2x0.42/0.35; p 3x0.67/0.15 | 3 | 127.4 | 164.1 | 1.29 | 79.2 | 93.0 | 55.7 | 75.7 | 34.4 | 42.6 | 32.6/15.6 | no: ratio 1.288 at ss |
| n 2x0.42/0.42; p 3x0.67/0.15 | 3 | 128.6 | 165.9 | 1.29 | 79.9 | 93.1 | 56.6 | 77.5 | 34.9 | 43.2 | 30.9/15.2 | no: ratio 1.290 at ss |
| n 2x0.42/0.30; p 3x0.67/0.15 | 3 | 129.2 | 166.1 | 1.29 | 80.1 | 95.0 | 56.2 | 75.8 | 34.6 | 43.0 | 36.1/16.8 | no: ratio 1.286 at ss |
| n 1x0.42/0.30; p 4x0.55/0.15 | 4 | 140.4 | 166.5 | 1.19 | 85.1 | 98.9 | 56.1 | 68.6 | 33.9 | 40.4 | 64.1/23.6 | yes |
| n 1x0.42/0.35; p 3x0.67/0.15 | 3 | 133.7 | 167.2 | 1.25 | 82.3 | 98.9 | 55.9 | 73.1 | 34.2 | 42.8 | 51.9/21.3 | no: ratio 1.251 at ss |
| n 1x0.42/0.30; p 4x0.67/0.15 | 4 | 140.4 | 168.0 | 1.20 | 84.1 | 99.5 | 56.4 | 71.0 | 33.7 | 41.6 | 70.4/26.1 | yes |
| n 1x0.42/0.42; p 3x0.55/0.15 | 3 | 135.7 | 168.0 | 1.24 | 84.5 | 98.6 | 57.2 | 72.8 | 35.4 | 42.4 | 42.9/18.7 | yes |
| n 1x0.42/0.50; p 3x0.55/0.15 | 3 | 135.6 | 169.6 | 1.25 | 84.4 | 98.7 | 58.1 | 74.7 | 35.9 | 43.2 | 40.6/18.7 | no: ratio 1.251 at ss |
| n 1x0.42/0.35; p 3x0.55/0.15 | 3 | 139.9 | 171.5 | 1.23 | 87.0 | 101.6 | 57.5 | 72.5 | 35.6 | 42.6 | 49.0/19.9 | yes |
| n 2x0.42/0.50; p 3x0.67/0.15 | 3 | 132.0 | 171.6 | 1.30 | 81.9 | 95.5 | 58.4 | 80.8 | 35.9 | 44.7 | 30.7/15.4 | no: ratio 1.300 at ss |
| n 2x0.42/0.35; p 3x0.55/0.15 | 3 | 139.8 | 173.6 | 1.24 | 87.5 | 98.3 | 59.6 | 77.1 | 37.0 | 43.4 | 32.7/15.2 | yes |
| n 2x0.42/0.25; p 3x0.67/0.15 | 3 | 137.5 | 174.8 | 1.27 | 84.7 | 101.2 | 59.0 | 78.3 | 36.2 | 44.9 | 45.4/20.1 | no: ratio 1.271 at ss |
| n 2x0.42/0.30; p 3x0.55/0.15 | 3 | 140.6 | 175.0 | 1.24 | 87.9 | 100.0 | 59.6 | 76.8 | 37.0 | 43.6 | 35.7/16.2 | yes |
| n 2x0.42/0.42; p 3x0.55/0.15 | 3 | 142.1 | 176.2 | 1.24 | 88.9 | 98.9 | 60.8 | 79.3 | 37.8 | 44.2 | 31.4/14.8 | yes |
| n 1x0.42/0.30; p 3x0.67/0.15 | 3 | 144.6 | 177.4 | 1.23 | 88.6 | 105.9 | 58.2 | 75.0 | 35.6 | 44.2 | 63.9/23.9 | yes |
| n 1x0.42/0.30; p 3x0.55/0.15 | 3 | 149.2 | 180.4 | 1.21 | 92.4 | 107.9 | 59.4 | 74.0 | 36.7 | 43.8 | 59.6/22.2 | yes |
| n 2x0.42/0.25; p 3x0.55/0.15 | 3 | 147.1 | 182.6 | 1.24 | 91.5 | 105.7 | 61.8 | 78.9 | 38.3 | 45.3 | 43.9/19.1 | yes |
| n 2x0.42/0.50; p 3x0.55/0.15 | 3 | 146.7 | 183.0 | 1.25 | 91.5 | 101.7 | 63.1 | 83.0 | 39.0 | 45.9 | 31.4/15.1 | yes |
| n 1x0.42/0.42; p 2x0.67/0.15 | 2 | 148.3 | 189.4 | 1.28 | 92.5 | 110.1 | 62.1 | 83.0 | 38.5 | 47.9 | 42.8/18.9 | no: ratio 1.277 at ss |
| n 1x0.42/0.35; p 2x0.67/0.15 | 2 | 151.3 | 192.0 | 1.27 | 94.2 | 112.6 | 62.0 | 82.3 | 38.5 | 47.8 | 47.9/19.8 | no: ratio 1.269 at ss |
| n 1x0.42/0.50; p 2x0.67/0.15 | 2 | 149.2 | 192.1 | 1.29 | 93.1 | 110.7 | 63.3 | 85.5 | 39.2 | 48.9 | 41.1/19.0 | no: ratio 1.287 at ss |
| n 1x0.42/0.25; p 4x0.55/0.15 | 4 | 170.1 | 194.1 | 1.14 | 102.1 | 116.7 | 63.0 | 74.4 | 37.8 | 44.2 | 90.5/30.7 | yes |
| n 1x0.42/0.25; p 4x0.67/0.15 | 4 | 174.2 | 199.4 | 1.14 | 103.3 | 119.5 | 64.4 | 77.7 | 38.2 | 46.0 | 85.3/34.1 | yes |
| n 1x0.42/0.30; p 2x0.67/0.15 | 2 | 159.1 | 199.9 | 1.26 | 98.7 | 118.3 | 63.5 | 83.5 | 39.3 | 48.9 | 56.9/21.8 | no: ratio 1.256 at ss |
| n 2x0.42/0.35; p 2x0.67/0.15 | 2 | 158.5 | 200.6 | 1.27 | 99.3 | 112.7 | 66.9 | 90.0 | 41.7 | 50.2 | 35.4/16.5 | no: ratio 1.266 at ss |
| n 2x0.42/0.30; p 2x0.67/0.15 | 2 | 158.0 | 201.6 | 1.28 | 98.9 | 114.1 | 66.4 | 89.4 | 41.4 | 50.3 | 37.8/17.3 | no: ratio 1.276 at ss |
| n 1x0.42/0.42; p 2x0.55/0.15 | 2 | 163.8 | 202.0 | 1.23 | 103.1 | 117.6 | 66.6 | 84.9 | 41.7 | 49.1 | 42.9/18.5 | yes |
| n 1x0.42/0.35; p 2x0.55/0.15 | 2 | 165.5 | 203.8 | 1.23 | 104.1 | 119.8 | 66.2 | 83.8 | 41.4 | 48.9 | 47.3/19.2 | yes |
| n 1x0.42/0.25; p 3x0.67/0.15 | 3 | 173.3 | 204.1 | 1.18 | 105.2 | 123.3 | 64.8 | 80.6 | 39.4 | 48.0 | 94.1/30.7 | yes |
| n 1x0.42/0.25; p 3x0.55/0.15 | 3 | 174.5 | 204.2 | 1.17 | 107.2 | 123.7 | 65.1 | 78.9 | 40.0 | 47.2 | 86.6/28.2 | yes |
| n 2x0.42/0.42; p 2x0.67/0.15 | 2 | 162.2 | 204.3 | 1.26 | 101.6 | 113.6 | 68.7 | 92.8 | 42.7 | 51.3 | 34.6/16.3 | no: ratio 1.259 at ss |
| n 1x0.42/0.50; p 2x0.55/0.15 | 2 | 165.7 | 205.6 | 1.24 | 104.2 | 118.7 | 68.1 | 87.7 | 42.6 | 50.3 | 41.5/18.6 | yes |
| n 2x0.42/0.25; p 2x0.67/0.15 | 2 | 162.8 | 208.9 | 1.28 | 101.5 | 119.6 | 68.0 | 91.3 | 42.2 | 51.9 | 44.7/19.7 | no: ratio 1.283 at ss |
| n 1x0.42/0.30; p 2x0.55/0.15 | 2 | 171.9 | 210.8 | 1.23 | 107.8 | 125.0 | 67.2 | 84.7 | 42.0 | 49.8 | 55.3/21.0 | yes |
| n 2x0.42/0.50; p 2x0.67/0.15 | 2 | 168.2 | 212.7 | 1.26 | 105.0 | 117.2 | 71.5 | 97.4 | 44.3 | 53.4 | 34.9/16.7 | no: ratio 1.265 at ss |
| n 2x0.42/0.35; p 2x0.55/0.15 | 2 | 180.2 | 217.9 | 1.21 | 113.7 | 122.4 | 73.6 | 93.7 | 46.1 | 52.3 | 37.4/16.6 | yes |
| n 2x0.42/0.30; p 2x0.55/0.15 | 2 | 178.4 | 218.3 | 1.22 | 112.5 | 123.7 | 72.7 | 92.8 | 45.6 | 52.3 | 39.3/17.3 | yes |
| n 1x0.42/0.25; p 2x0.67/0.15 | 2 | 181.4 | 221.3 | 1.22 | 111.7 | 132.6 | 68.4 | 87.9 | 42.1 | 52.0 | 80.5/27.0 | yes |
| n 2x0.42/0.42; p 2x0.55/0.15 | 2 | 185.5 | 222.6 | 1.20 | 116.8 | 123.8 | 75.9 | 96.9 | 47.5 | 53.6 | 36.8/16.6 | yes |
| n 2x0.42/0.25; p 2x0.55/0.15 | 2 | 181.5 | 225.0 | 1.24 | 114.1 | 129.0 | 73.6 | 94.3 | 46.1 | 53.7 | 45.3/19.5 | yes |
| n 1x0.42/0.25; p 2x0.55/0.15 | 2 | 191.6 | 230.5 | 1.20 | 119.3 | 138.4 | 71.4 | 88.6 | 44.5 | 52.6 | 76.7/25.7 | yes |
| n 2x0.42/0.50; p 2x0.55/0.15 | 2 | 193.1 | 232.4 | 1.20 | 121.1 | 128.1 | 79.3 | 102.1 | 49.4 | 56.0 | 37.3/17.0 | yes |
| n 1x0.42/0.42; p 1x0.67/0.15 | 1 | 240.8 | 293.5 | 1.22 | 156.0 | 172.8 | 91.2 | 117.9 | 58.8 | 68.8 | 56.1/23.3 | no: not rail to rail at ss within the half period |
| n 1x0.42/0.35; p 1x0.67/0.15 | 1 | 238.7 | 294.1 | 1.23 | 154.8 | 174.9 | 89.7 | 115.9 | 57.9 | 68.3 | 58.9/23.7 | no: not rail to rail at ss within the half period |
| n 1x0.42/0.50; p 1x0.67/0.15 | 1 | 246.3 | 299.8 | 1.22 | 159.2 | 174.9 | 93.9 | 122.2 | 60.3 | 70.7 | 55.6/23.6 | no: not rail to rail at ss within the half period |
| n 1x0.42/0.30; p 1x0.67/0.15 | 1 | 241.5 | 301.2 | 1.25 | 156.3 | 180.6 | 89.6 | 116.4 | 57.9 | 69.2 | 64.7/24.9 | no: not rail to rail at ss within the half period |
| n 1x0.42/0.25; p 1x0.67/0.15 | 1 | 255.6 | 320.8 | 1.26 | 164.5 | 194.6 | 92.3 | 120.3 | 59.4 | 72.2 | 81.1/28.5 | no: not rail to rail at ss within the half period; ratio 1.255 at ss |
| n 2x0.42/0.30; p 1x0.67/0.15 | 2 | 274.2 | 325.8 | 1.19 | 177.0 | 185.9 | 103.8 | 132.5 | 66.7 | 75.0 | 57.2/23.8 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.35; p 1x0.67/0.15 | 2 | 280.7 | 325.8 | 1.16 | 180.6 | 184.2 | 106.3 | 134.1 | 68.0 | 75.2 | 56.2/23.5 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 1x0.42/0.42; p 1x0.55/0.15 | 1 | 285.1 | 329.2 | 1.15 | 185.5 | 194.0 | 102.3 | 124.4 | 66.2 | 72.7 | 61.4/24.0 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 1x0.42/0.35; p 1x0.55/0.15 | 1 | 280.9 | 329.2 | 1.17 | 183.1 | 196.0 | 100.1 | 122.1 | 65.0 | 72.0 | 63.7/24.3 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.42; p 1x0.67/0.15 | 2 | 291.9 | 333.4 | 1.14 | 186.9 | 186.4 | 110.6 | 139.0 | 70.5 | 77.2 | 56.4/23.7 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.25; p 1x0.67/0.15 | 2 | 271.9 | 334.4 | 1.23 | 175.5 | 193.0 | 103.0 | 134.0 | 66.1 | 76.8 | 61.4/25.4 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 1x0.42/0.30; p 1x0.55/0.15 | 1 | 281.9 | 336.2 | 1.19 | 183.6 | 201.8 | 99.7 | 122.3 | 64.7 | 72.8 | 68.8/25.4 | no: not rail to rail at ss within the half period |
| n 1x0.42/0.50; p 1x0.55/0.15 | 1 | 292.7 | 336.9 | 1.15 | 189.9 | 196.5 | 105.5 | 129.2 | 68.0 | 74.8 | 61.2/24.3 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.50; p 1x0.67/0.15 | 2 | 306.0 | 348.8 | 1.14 | 194.8 | 193.0 | 116.1 | 146.8 | 73.6 | 80.7 | 57.7/24.5 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 1x0.42/0.25; p 1x0.55/0.15 | 1 | 293.4 | 356.0 | 1.21 | 190.2 | 216.1 | 101.7 | 125.9 | 65.8 | 75.7 | 83.4/28.7 | no: not rail to rail at ss within the half period |
| n 2x0.42/0.30; p 1x0.55/0.15 | 2 | 329.4 | 369.2 | 1.12 | 213.0 | 210.4 | 117.9 | 141.3 | 75.9 | 80.0 | 64.4/25.0 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.35; p 1x0.55/0.15 | 2 | 338.6 | 369.6 | 1.09 | 218.0 | 208.6 | 121.1 | 143.3 | 77.7 | 80.3 | 63.6/24.7 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.25; p 1x0.55/0.15 | 2 | 324.1 | 378.1 | 1.17 | 210.0 | 218.0 | 116.2 | 142.5 | 74.9 | 81.6 | 67.9/26.4 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.42; p 1x0.55/0.15 | 2 | 353.5 | 378.7 | 1.07 | 226.2 | 211.4 | 126.4 | 148.8 | 80.7 | 82.5 | 64.2/25.1 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.50; p 1x0.55/0.15 | 2 | 371.8 | 396.7 | 1.07 | 236.2 | 219.1 | 133.0 | 157.5 | 84.4 | 86.5 | 65.8/25.9 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |

### ag_nand2_1

| candidate | columns | ss FO4 rise | ss FO4 fall | ss FO4 ratio | ss FO2 rise | ss FO2 fall | tt FO4 rise | tt FO4 fall | tt FO2 rise | tt FO2 fall | min in slew ss/tt | passes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| **n 2x0.42/0.35; p 3x0.67/0.15** | 6 | 171.2 | 207.3 | 1.21 | 114.0 | 131.0 | 75.5 | 95.7 | 49.8 | 60.1 | 56.8/27.5 | yes |
| n 2x0.42/0.50; p 3x0.67/0.15 | 6 | 174.7 | 209.7 | 1.20 | 117.1 | 129.8 | 78.6 | 99.6 | 52.1 | 61.5 | 49.1/25.9 | yes |
| n 2x0.42/0.35; p 3x0.55/0.15 | 6 | 185.4 | 216.4 | 1.17 | 124.8 | 136.5 | 79.8 | 96.5 | 53.2 | 60.6 | 53.9/25.7 | yes |
| n 2x0.42/0.50; p 3x0.55/0.15 | 6 | 192.5 | 221.4 | 1.15 | 130.4 | 136.6 | 84.1 | 101.4 | 56.3 | 62.5 | 47.4/24.5 | yes |
| n 1x0.42/0.50; p 3x0.67/0.15 | 6 | 182.2 | 221.6 | 1.22 | 120.2 | 143.6 | 81.1 | 101.2 | 52.9 | 65.3 | 86.6/40.7 | yes |
| n 1x0.42/0.50; p 3x0.55/0.15 | 6 | 190.2 | 225.1 | 1.18 | 126.9 | 145.8 | 82.8 | 99.8 | 54.7 | 64.4 | 80.1/37.4 | yes |
| n 2x0.42/0.25; p 3x0.67/0.15 | 6 | 197.1 | 241.9 | 1.23 | 129.3 | 156.9 | 84.3 | 107.1 | 54.9 | 68.8 | 94.8/40.7 | yes |
| n 1x0.42/0.35; p 3x0.55/0.15 | 6 | 204.0 | 242.9 | 1.19 | 135.2 | 160.2 | 83.3 | 100.2 | 54.9 | 65.6 | 104.9/41.4 | yes |
| n 1x0.42/0.35; p 3x0.67/0.15 | 6 | 199.9 | 243.0 | 1.22 | 131.1 | 160.2 | 82.6 | 102.7 | 53.8 | 67.1 | 114.4/45.4 | yes |
| n 2x0.42/0.35; p 2x0.67/0.15 | 4 | 205.9 | 243.8 | 1.18 | 138.7 | 151.5 | 87.5 | 109.6 | 58.5 | 67.7 | 52.2/25.0 | yes |
| n 1x0.42/0.50; p 2x0.67/0.15 | 4 | 203.5 | 244.8 | 1.20 | 135.7 | 156.0 | 87.6 | 109.2 | 57.9 | 69.3 | 73.9/34.6 | yes |
| n 2x0.42/0.25; p 3x0.55/0.15 | 6 | 206.1 | 246.9 | 1.20 | 136.7 | 159.9 | 86.6 | 106.3 | 57.0 | 68.3 | 87.9/37.6 | yes |
| n 2x0.42/0.50; p 2x0.67/0.15 | 4 | 217.5 | 252.4 | 1.16 | 147.6 | 153.4 | 93.5 | 116.3 | 62.8 | 70.5 | 47.4/24.3 | yes |
| n 1x0.42/0.50; p 2x0.55/0.15 | 4 | 222.8 | 258.1 | 1.16 | 150.1 | 164.5 | 93.0 | 110.8 | 62.2 | 70.4 | 70.7/32.8 | yes |
| n 1x0.42/0.35; p 2x0.67/0.15 | 4 | 213.1 | 258.2 | 1.21 | 141.1 | 167.7 | 86.9 | 108.3 | 57.2 | 69.8 | 95.0/37.9 | yes |
| n 2x0.42/0.35; p 2x0.55/0.15 | 4 | 232.5 | 262.6 | 1.13 | 158.2 | 163.0 | 95.7 | 113.3 | 64.6 | 70.1 | 51.8/24.2 | yes |
| n 1x0.42/0.35; p 2x0.55/0.15 | 4 | 228.5 | 268.4 | 1.17 | 153.0 | 174.5 | 91.3 | 109.0 | 60.8 | 70.4 | 89.7/35.6 | yes |
| n 2x0.42/0.25; p 2x0.67/0.15 | 4 | 221.2 | 270.2 | 1.22 | 146.6 | 172.3 | 92.3 | 117.8 | 60.8 | 74.6 | 81.1/35.1 | yes |
| n 2x0.42/0.50; p 2x0.55/0.15 | 4 | 249.1 | 274.0 | 1.10 | 170.6 | 166.3 | 103.4 | 121.2 | 70.1 | 73.4 | 48.0/23.7 | yes |
| n 2x0.42/0.25; p 2x0.55/0.15 | 4 | 242.5 | 286.2 | 1.18 | 162.6 | 182.4 | 98.7 | 120.4 | 65.7 | 76.2 | 77.7/33.3 | yes |
| n 1x0.42/0.25; p 3x0.55/0.15 | 6 | 281.6 | 339.8 | 1.21 | 184.1 | 228.5 | 100.9 | 121.8 | 65.8 | 81.1 | 139.4/56.2 | yes |
| n 1x0.42/0.25; p 2x0.67/0.15 | 4 | 281.5 | 343.9 | 1.22 | 183.7 | 228.3 | 102.0 | 127.2 | 66.5 | 83.5 | 153.9/58.4 | yes |
| n 1x0.42/0.25; p 2x0.55/0.15 | 4 | 289.1 | 346.9 | 1.20 | 190.8 | 230.8 | 104.3 | 126.1 | 68.8 | 83.0 | 169.5/54.3 | yes |
| n 1x0.42/0.25; p 3x0.67/0.15 | 6 | 287.0 | 350.8 | 1.22 | 185.6 | 235.5 | 102.8 | 127.0 | 66.3 | 84.2 | 133.1/54.7 | yes |
| n 1x0.42/0.50; p 1x0.67/0.15 | 2 | 324.2 | 366.1 | 1.13 | 226.3 | 235.3 | 125.1 | 149.7 | 86.6 | 95.8 | 78.1/34.8 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 1x0.42/0.35; p 1x0.67/0.15 | 2 | 318.6 | 370.6 | 1.16 | 221.0 | 243.2 | 119.9 | 145.3 | 82.8 | 94.6 | 92.2/36.7 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.35; p 1x0.67/0.15 | 4 | 359.8 | 388.1 | 1.08 | 252.6 | 242.9 | 136.8 | 159.9 | 95.3 | 99.5 | 65.9/29.0 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 1x0.42/0.50; p 1x0.55/0.15 | 2 | 382.5 | 407.8 | 1.07 | 269.0 | 261.7 | 139.7 | 157.3 | 97.4 | 100.5 | 81.0/34.5 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.50; p 1x0.67/0.15 | 4 | 395.1 | 408.2 | 1.03 | 278.0 | 249.3 | 150.7 | 172.3 | 105.2 | 104.7 | 65.2/29.6 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 1x0.42/0.35; p 1x0.55/0.15 | 2 | 370.3 | 409.7 | 1.11 | 259.1 | 268.5 | 132.8 | 151.8 | 92.4 | 98.9 | 93.1/36.0 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.25; p 1x0.67/0.15 | 4 | 353.5 | 411.3 | 1.16 | 245.2 | 263.7 | 134.2 | 166.1 | 92.4 | 105.7 | 85.0/35.8 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.35; p 1x0.55/0.15 | 4 | 433.2 | 437.7 | 1.01 | 305.9 | 273.4 | 155.7 | 170.1 | 109.1 | 105.7 | 71.4/29.5 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 1x0.42/0.25; p 1x0.67/0.15 | 2 | 364.1 | 440.4 | 1.21 | 249.2 | 295.8 | 128.7 | 160.3 | 87.9 | 106.5 | 161.5/52.1 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.25; p 1x0.55/0.15 | 4 | 417.7 | 460.3 | 1.10 | 292.1 | 294.5 | 150.5 | 175.3 | 104.4 | 111.5 | 87.9/35.6 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 1x0.42/0.25; p 1x0.55/0.15 | 2 | 407.9 | 476.4 | 1.17 | 281.6 | 319.5 | 139.5 | 165.8 | 96.1 | 110.2 | 156.6/50.3 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.50; p 1x0.55/0.15 | 4 | 479.8 | 462.1 | 1.04 | 339.2 | 281.5 | 172.7 | 184.1 | 121.3 | 111.7 | 71.8/30.4 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |

### ag_xor2_1

| candidate | columns | ss FO4 rise | ss FO4 fall | ss FO4 ratio | ss FO2 rise | ss FO2 fall | tt FO4 rise | tt FO4 fall | tt FO2 rise | tt FO2 fall | min in slew ss/tt | passes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pass gates: n L 0.35, out 2; p in 3, pass 2, out 4 | 14 | 320.8 | 444.7 | 1.39 | 230.0 | 275.2 | 135.4 | 202.1 | 96.1 | 123.9 | 45.2/21.1 | no: ratio 1.386 at ss |
| **4 nand2: n L 0.50; p mid 2, side 2, out 3** | 18 | 509.6 | 516.1 | 1.01 | 418.4 | 398.6 | 216.3 | 226.1 | 175.9 | 173.2 | 99.5/46.4 | yes |
| 4 nand2: n L 0.50; p mid 3, side 3, out 3 | 24 | 502.9 | 533.6 | 1.06 | 392.9 | 396.4 | 218.0 | 236.8 | 169.3 | 175.2 | 109.0/51.2 | yes |
| 4 nand2: n L 0.50; p mid 3, side 2, out 3 | 20 | 465.4 | 543.7 | 1.17 | 364.6 | 416.1 | 201.5 | 238.3 | 156.9 | 181.0 | 105.4/49.2 | yes |
| 4 nand2: n L 0.50; p mid 2, side 3, out 3 | 22 | 554.1 | 506.0 | 1.09 | 453.7 | 378.9 | 235.4 | 224.6 | 190.9 | 167.5 | 103.0/48.4 | yes |
| 4 nand2: n L 0.50; p mid 2, side 2, out 2 | 16 | 582.9 | 589.7 | 1.01 | 458.7 | 434.9 | 243.0 | 253.9 | 190.2 | 186.5 | 92.4/43.3 | yes |
| nor2+a21oi: n L 0.25; p nor 4, oi 3 | 17 | 753.5 | 762.3 | 1.01 | 464.4 | 452.2 | 327.5 | 290.4 | 198.7 | 169.8 | 157.5/51.4 | yes |
