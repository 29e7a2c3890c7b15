# Sizing study: ag_inv_1, ag_nand2_1, ag_xor2_1 at 0.5 V

The three cells are sized for the least worst-arc delay at ss, area second,
because the accumulator's 2000 ns period at ss binds every path
(architecture sections 5 and 9). This report gives you the chosen sizes
beside the old ones, how the study chose them, the xor2's new circuit and
layout, and the timing ledger of the accumulator at ss with its path probe.
Every figure is planning data for the characteriser; none is a Liberty value.

The study and the path probe live in `studies/sizing/`. Their decks come
from `char/deck.tcl bench`, the characteriser's deck writer: its head, its
input edge and its measures (conventions of the characterisation report,
section "Conventions"), so a figure here and a Liberty figure are measured
the same way.

## Runs

| figures | command | commit | CPU |
|---|---|---|---|
| candidates (schematic with the drawn cells' extracted wiring), second simulations at schematic level | `make sizing` | 8e10cc7 (the study's move to `char/deck.tcl`) | 36.4 CPU-minutes, 14 minutes on three runs at once |
| new cells, extracted; second simulations | `make sizing-extracted` | 8e10cc7 | 6.8 CPU-minutes |
| ledger and path probe | `make path` | 8e10cc7 | 21.3 CPU-minutes, 7.6 minutes on three runs at once |
| old cells, extracted (the drawing at 5dafbef, netlists from `signoff extract` at that commit) | `benches/sizing/sizing.py extracted FOLDER` | afe9b5d | 8.7 CPU-minutes |
| ag_nand2_1 extracted on the bench before the move | `$PYTHON_EXE OLD extracted build/extracted --cells ag_nand2_1 --lef lef`, OLD the file `git show 7eb6841:benches/sizing/sizing.py` prints | 7eb6841 | 0.7 CPU-minutes |
| the cause of the nand2's change | `ngspice -b deck.sp` on `make sizing-extracted`'s ag_nand2_1 deck at ss, edited: the old bench's `.option` line; that line with `gmin=1e-15`; that line with `reltol=1e-4`; the old 20 ns ramps as sources | 8e10cc7 | 4 runs, 1.4 CPU-minutes |
| KLU and the options' cost | `ngspice -b deck.sp` on the inverter's sweep deck at tt: as written, without `.option klu`, with the old bench's options; on the path probe's (c) deck at ss, with and without `.option klu` | 8e10cc7 | 5 runs, 15 CPU-minutes |

The old cells' row was not run again: its bench is the study's own before
the move (an ideal 20 ns ramp into the shaping copies, 10%-90% transitions,
ngspice's default gmin). Every other figure below comes from the three runs
at 8e10cc7, which read the cells as drawn now (ag_inv_1 with nfet L 0.35).
ngspice 45, one thread a run, at most three runs at once.

What the move changed: against the candidate run at 6a9772f (whose inverter
wiring was that of its L 0.42 drawing), no candidate passes or fails
otherwise, no choice moves, and no delay of the sweep moves by more than
1.8%. One figure matters: the extracted ag_nand2_1's worst fall at ss FO4 is
250.2 ns, where the old bench gave 246.8 ns on the same netlist. Its ratio
is now 1.26, over the study's 1.25 limit, and the cell is not redrawn here.
The characteriser's `gmin=1e-15` makes the difference: the new deck with the
old bench's solver options gives 246.8 ns, with those options and
`gmin=1e-15` 250.2 ns, with them and `reltol=1e-4` 246.8 ns; the old ramps
in place of the shaped sources give 250.2 ns. The characteriser's options cost the sweep 27% more
time points than the old ones.

## Chosen and old, on the extracted netlists

Bench: the cell drives FO2 or FO4 copies of its own switching input plus a
routed wire of 1 fF (the review probe's figure for a net, architecture
section 9), from a driver that carries the same load; delay 50% to 50%, the
worst rise and the worst fall over the arcs; every copy is the extracted
netlist. Energy is drawn from the cell's own VPWR per output transition under
FO4, load included. Input capacitance is the charge from the source over the
swing, at ss, the larger of rise and fall.

| cell | sizing | sites | C in fF | ss FO4 rise/fall ns | ratio | tt FO4 rise/fall ns | energy fJ (ss) |
|---|---|---|---|---|---|---|---|
| ag_inv_1 | old: n 1x0.42/0.18, p 1x0.55/0.15 | 3 | A 1.19 | 353.7 / 393.9 | 1.11 | 101.1 / 121.0 | 0.86 |
| ag_inv_1 | new: n 1x0.42/0.35, p 4x0.55/0.15 | 6 | A 3.11 | 147.6 / 182.9 | 1.24 | 54.7 / 69.0 | 1.95 |
| ag_nand2_1 | old: n 1x0.42/0.25 a device, p 1x0.42/0.15 | 4 | A 1.25, B 1.15 | 406.1 / 456.9 | 1.13 | 124.2 / 144.2 | 0.91 |
| ag_nand2_1 | new: n 2x0.42/0.35 a device, p 3x0.67/0.15 | 9 | A 3.73, B 3.71 | 198.5 / 250.2 | 1.26 | 76.0 / 98.8 | 2.58 |
| ag_xor2_1 | old: nor2 into a21oi, 10 devices | 10 | A 2.70, B 3.02 | 1905.4 / 2266.2 | 1.19 | 532.4 / 519.7 | 2.25 |
| ag_xor2_1 | new: four nand2, n L 0.50, p 0.55 | 26 | A 4.47, B 4.03 | 579.4 / 587.8 | 1.01 | 222.7 / 234.1 | 4.89 |

Notation: `n 2x0.42/0.35` is two nfet_01v8_lvt fingers of W 0.42 um at
L 0.35 um; `p 3x0.67/0.15` likewise for pfet_01v8. The worst-arc delay at ss
drops 2.2 times for the inverter, 1.8 times for the nand2 and 3.9 times for
the xor2; each costs 2 to 2.6 times the sites and 2.2 to 2.8 times the energy
at its own FO4. At FO2 the new cells give at ss: inverter 90.7/106.4 ns,
nand2 131.5/155.6 ns, xor2 476.5/453.5 ns.

The schematic with extracted wiring, which the study ranks candidates on,
comes out faster than the extracted netlist of the same drawing: at ss FO4 by
13% for the xor2 (519.6 against 587.8 ns), 18% for the inverter and 20% for
the nand2. The ranking of near candidates is only as good as that model.

### ag_inv_1

| device | type | W um, all fingers | L um | fingers | D G S B |
|---|---|---|---|---|---|
| MN0 | nfet_01v8_lvt | 0.42 | 0.35 | 1 | Y A VGND VNB |
| MP0 | pfet_01v8 | 2.20 | 0.15 | 4 | Y A VPWR VPB |

The study picks nfet L 0.42 (150.3 ns, ratio 1.23 at schematic level), as it
did before the move. Drawn and extracted at 6a9772f, that inverter measured
142.5/179.3 ns at ss, ratio 1.26, over the 1.25 limit (the bench before the
move). The cell is drawn with the study's passing candidate at L 0.35
instead (155.2 ns at schematic level, 3% slower), whose extracted ratio is
1.24. Four pfet fingers is the most the cell script draws; in the study
three fingers are 10% slower than four at L 0.35, so a fifth would gain
less.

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
candidate of each, FO4 at ss; input capacitance at ss, the larger of rise
and fall; `make sizing` at 8e10cc7):

| circuit | columns | worst ns | ratio | C A / C B fF | passes |
|---|---|---|---|---|---|
| nor2 into a21oi (old circuit, re-sized) | 17 | 766.2 | 1.02 | 5.27 / 5.77 | yes |
| four nand2 | 18 | 519.6 | 1.02 | 4.24 / 3.88 | yes |
| pass gates with input inverters and a restoring inverter | 14 | 444.7 | 1.39 | 4.80 / 10.73 | no: ratio |

The pass-gate circuit has the least worst-arc delay, but none of its
variants balances (nine exploratory variants, run before the move and not
again, gave 1.35 to 1.47), and its B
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
contact). Extracted wiring (sum of the Cw lines on each net, at 75d81fd;
`make sizing` at 8e10cc7 read the same):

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
  at ss FO4; the maximum time step at most 1/20 of the fastest 20%-80%
  input transition.
- Choice: the least worst-arc delay at ss FO4; among candidates within 5% of
  it, the fewest poly columns (one nfet and one pfet finger a column), then
  the lesser delay.
- Candidate ranges: inverter nfet L 0.25 to 0.50, one or two nfet fingers,
  one to four pfet fingers of 0.55 or 0.67 um; nand2 nfet L 0.25, 0.35 or
  0.50, one or two nfet fingers a series device, one to three pfet fingers of
  0.55 or 0.67 um an input; the xor2 circuits as listed below. pfets stay at
  L 0.15: pfet_01v8 loses fast with length at 0.5 V.

## The bench decks

`sizing.py` keeps the candidates, the search, the second simulations and
the choice. For each deck it writes a spec (`bench.spec` in the run's
folder: the DUTs, each chain's arc, fan-out and energy source, the pin
probes, the window and the runs) and its DUTs' netlist, and
`tclsh char/deck.tcl bench SPEC OUT` writes the deck:

| part | what `char/deck.tcl` writes |
|---|---|
| head | the characteriser's own: the corner of the locked limits, the kit's models (or the FET files the path probe passes), its solver options, the supplies; then `.option klu` where the spec asks |
| edges | every source with the characteriser's input shape (`char/waveform.txt`); a chain's source rises at 40 ns and falls half a period later, 20% to 80% in 12 ns |
| chain | source, two shaping copies, the DUT with fan-out - 1 copies beside it and fan-out copies after it, 1 fF on each driven net |
| measures | delay 50% to 50%, transitions 20% to 80%, the output at the end of each half period, the charge from the DUT's VPWR and from a pin probe's source over each half period |

The DUT sees the edge of its own chain, because a candidate's own output
edge is what it drives in a block; the two shaping copies stay for that
reason, and the source's shape reaches the DUT only through them. The
sweep decks and the path probe's ask for KLU: the inverter's sweep at tt,
1280 cell copies, took 208 CPU seconds with it and 339 without, and the path
probe's (c) deck at ss 67 and 100, with the same figures to 0.01%.

Half period and maximum time step per corner (ns): inverter ss 800/0.9,
tt 350/0.45; nand2 ss 1000/1.4, tt 400/0.7; xor2: nor2 into a21oi
ss 3000/3.5, tt 1000/1.5, four nand2 ss 2000/2.8, tt 800/1.3, pass gates
ss 1800/1.4, tt 700/0.65. The steps are three quarters or less of those
before the move, so that they stay under 1/20 of the 20%-80% transitions,
which are shorter than the 10%-90% ones the rule used before.

Second simulations on the extracted inverter at ss, FO4, printed by
`make sizing-extracted` at 8e10cc7:

| figure | this bench | second method | limit |
|---|---|---|---|
| input capacitance | 3.11 fF (charge over the swing) | 3.10 fF (AC analysis integrated over the swing; 2.76 fF at mid-rail alone) | 10% |
| energy per transition | 1.952 fJ | 1.728 fJ = (4 x 3.11 fF + 1 fF + 0.40 fF output wiring) x VDD^2 / 2 | ratio 1.0 to 1.35 |
| FO4 delay rise/fall | 147.6 / 182.9 ns | 147.6 / 182.9 ns at a quarter of the time step | 2% |
| FO4 delay rise/fall | 147.6 / 182.9 ns (the deck's measure lines) | 147.6 / 182.9 ns from the 50% crossings that `sizing.py` reads from the run's written DUT input and output | 2 time steps (1.8 ns) |

The energy's excess over C V^2 / 2 is the cell's own drain charge and its
short-circuit current. The run at a quarter of the step shares the measure
lines, so a wrong measure line would pass it; the waveform crossings do not
use them. The AC probe's deck is written by the same `bench` command, but
its analysis lines are `sizing.py`'s own.

## Timing ledger at ss

The ledger comes from one schematic-level probe of the whole flop-adder-flop
path (`make path` at 8e10cc7, `build/path/ledger.md`). These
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
| (a) ripple carry of a21oi and inverter pairs | 3457.2 | 1516.4 | 1657.2 over | no |
| (b) Kogge-Stone carry, three levels, o21ai, a21oi, o21ai; sum xor2, then nor2 with clr | 1916.7 | 810.9 | 116.7 over | yes |
| (c) dual-rail Kogge-Stone carry from Q and Q_N; sum and clr in one a22oi | 1796.3 | 759.5 | 3.7 under | yes |

The ledger closes only with (c), and by 3.7 ns: the 10% left for extraction
is all the margin there is. (b) misses by 116.7 ns; its sum xor2 takes the
late carry through three nand2 stages (353.6 ns), where (c)'s a22oi takes
206.0 ns.
The flop is the largest share of either path, and in (c) the clock edge
alone is 303.1 ns: on 18 dfxbp clock pins the probe's ag_inv_4-sized driver
gives (c) the slowest clock of the three (table under Conditions of the
probe), so a stronger clock driver is the next lever after the flop itself.
Before the move the probe gave 1797.6 ns for (c), 950.9 ns of it in the
flop; the characteriser's head and input edge moved no row of (c) by more
than 0.8 ns and its clock at the pins by 5.3 ns.

### (c), the structure the ledger names

level 0 nor2 (g from Q_N, propagate complement from Q) and nand2 (the other rails); each level both rails, a21oi from the true rails and o21ai from the complements; sum a22oi of (x | clr, carry) and (!x | clr, carry complement).

Worst path at ss: in[5] propagate through nor2, nor2, nand2, launched fall (b5 -> pn5_5 -> p6_5 -> pn6_3 -> g6_0 -> d7), at D 1337.1 ns after the CLK pin; the first two rows together are CLK-to-Q.

| stage | cell | fanout | ss ns | tt ns |
|---|---|---|---|---|
| clock edge: CLK pin to the local clock | ag_dfxbp_1 |  | 303.1 | 131.4 |
| local clock to Q | ag_dfxbp_1 | 4 | 251.4 | 106.5 |
| pn5_5 (from B) | ag_nor2_1 | 3 | 197.9 | 86.6 |
| p6_5 (from B) | ag_nor2_1 | 2 | 172.5 | 74.2 |
| pn6_3 (from A) | ag_nand2_1 | 1 | 83.9 | 34.8 |
| g6_0 (from A1) | ag_o21ai_1 | 1 | 122.1 | 50.7 |
| d7 (from A2) | ag_a22oi_1 | 1 | 206.0 | 76.8 |
| setup, D rise (10 % criterion) | ag_dfxbp_1 |  | 396.1 | 170.5 |
| skew allowance |  |  | 63.2 | 27.9 |
| **sum** | | | **1796.3** | 759.5 |

Cells (c) needs beyond the twelve of architecture section 9, each with its
share of the path at ss (each is a pending row until it is drawn):

| cell | share at ss ns | share |
|---|---|---|
| ag_a22oi_1 | 206.0 | 11 % |
| ag_dfxbp_1 | 950.7 | 53 % |
| ag_o21ai_1 | 122.1 | 7 % |

### (b), with the xor2 on the late carry

level 0 nand2 (g complement) and nor2 (propagate complement); levels 1 and 3 o21ai, level 2 a21oi, as the polarity alternates; sum xor2 of the carry (A) and x or its complement (B), then nor2 with clr.

Worst path at ss: in[5] propagate through nor2, nor2, nand2, launched rise (b5 -> pn5_5 -> p6_5 -> pn6_3 -> g6_0 -> sn7 -> d7), at D 1511.0 ns after the CLK pin; the first two rows together are CLK-to-Q.

| stage | cell | fanout | ss ns | tt ns |
|---|---|---|---|---|
| clock edge: CLK pin to the local clock | ag_dfxtp_1 |  | 241.2 | 103.7 |
| local clock to Q | ag_dfxtp_1 | 3 | 171.9 | 72.5 |
| pn5_5 (from B) | ag_nor2_1 | 3 | 180.7 | 76.0 |
| p6_5 (from B) | ag_nor2_1 | 2 | 175.3 | 75.7 |
| pn6_3 (from A) | ag_nand2_1 | 1 | 115.4 | 51.9 |
| g6_0 (from A1) | ag_o21ai_1 | 1 | 157.1 | 69.5 |
| sn7 (from A) | ag_xor2_1 | 1 | 353.6 | 153.3 |
| d7 (from A) | ag_nor2_1 | 1 | 115.6 | 37.6 |
| setup, D rise (10 % criterion) | ag_dfxtp_1 |  | 352.6 | 147.3 |
| skew allowance |  |  | 53.1 | 23.5 |
| **sum** | | | **1916.7** | 810.9 |

### Conditions of the probe

Clock at the 18 flop pins, each structure from its own path runs (its flops
load the driver), at the first launching edge.

| structure | ss 10-90 % ns | ss after the source ns | tt 10-90 % ns | tt after the source ns |
|---|---|---|---|---|
| (a) ripple | 408.1 | 290.0 | 184.5 | 130.8 |
| (b) Kogge-Stone | 408.6 | 290.1 | 184.9 | 130.9 |
| (c) dual-rail Kogge-Stone | 484.0 | 329.7 | 218.6 | 148.2 |

(c)'s worst path launches at the third edge, where its pins switch 1.0 ns
earlier than at the first; its skew allowance is taken at that edge. The
clock's 10%-90% figure is the probe's own measure, not the characteriser's
20%-80%.

- Corners ss_025C_0v50 and tt_025C_0v50 of the locked limits; the FET files of the kit's combined library; decks from `char/deck.tcl bench`, with the characteriser's head and solver options and KLU; one thread a run; maximum time step 10 ns at ss, 5 ns at tt.
- Ideal sources (clock, the launching flop's D, the setup trials' input): the characteriser's input shape, 20 %-80 % in 12 ns.
- Clock: ideal source, a table inverter, then an ag_inv_4-sized driver (four times the inverter) on 18 flop clock pins and 18 fF of wire.
- Wiring: the extracted cells' own Cw figures on their nodes; cells not drawn yet 0.165 fF per gate on an input and 0.314 fF per device terminal elsewhere; 1 fF of routed wire on each net between cells.
- Sizes of the drawn cells (ag_inv_1, ag_nand2_1, ag_xor2_1): their committed CDL, as drawn. Sizes of the others, fingers x finger W/L um: nor2 n 1x0.42/0.35, p 4x0.55/0.15; a21oi n 1x0.42/0.35, p 4x0.55/0.15; o21ai n 1x0.42/0.35, p_series 4x0.55/0.15, p_alone 2x0.55/0.15; a22oi n 1x0.42/0.35, p 4x0.55/0.15; clock n 4x0.42/0.35, p 12x0.55/0.15; dfxtp clock_n 1x0.42/0.35, clock_p 3x0.55/0.15, pass_n 1x0.42/0.35, pass_p 3x0.55/0.15, forward_n 1x0.42/0.35, forward_p 3x0.55/0.15, keep_n 1x0.42/0.35, keep_p 1x0.55/0.15; dfxbp clock_n 1x0.42/0.35, clock_p 3x0.55/0.15, pass_n 1x0.42/0.35, pass_p 3x0.55/0.15, forward_n 1x0.42/0.35, forward_p 3x0.55/0.15, keep_n 1x0.42/0.35, keep_p 1x0.55/0.15.
- Loads: every gate of the 8-bit adder that reads a path net is there, its other inputs tied to their logic values; the capturing flop's Q drives its gates in the adder; the launching flop's D comes from an ideal source.
- Worst path: the worst of the candidate paths listed, chosen by hand from the adder's structure; no search of every path was made.
- clr: folded into the sum's last stage (the nor2's B; in (c) through u and v, two stages ahead of the a22oi); its own path from the clr flop was not run.
- Setup: latest D at which CLK-to-Q has grown by at most 10 % over its value with D 1000 ns before the edge, D from the sum's last stage; 8 bisection steps in -700.0 to 500.0 ns around the edge (4.7 ns).
- Skew allowance: 10 % of the clock insertion delay (source to the local clock); the probe has one clock net and no mismatch, so it cannot measure skew.
- Capture: the capturing flop's Q read after the next edge against D settled; the clock period is 2000 ns throughout.

## ag_dfxtp_1

The flop is static and positive-edge: a transmission-gate master and slave,
each with a keeper (inverter and transmission gate) that is gated off while
its latch is written, and Q from the slave's output inverter. Pins CLK, D,
VGND, VNB, VPB, VPWR, Q, as the kit's dfxtp_1. The figures here are at
schematic level only; the issue's 500 ns aim is on the extracted cell, whose
layout is drawn (subsection "Layout") but not yet LVS clean or extracted.

### The bench

`make flop` runs `studies/sizing/flop.py`; its decks come from
`char/deck.tcl bench`. Every flop sits on one clock net: an ideal source with
the characteriser's input shape (12 ns 20%-80%) into ag_inv_1, into an
inverter of four times ag_inv_1, on 18 CLK pins and 18 fF of wire. D comes
from ag_inv_1 driven by the same input shape; Q drives four ag_nand2_1 A
inputs and 1 fF. ag_inv_1 and ag_nand2_1 are their committed CDL with
their extracted wiring; the flop's own nodes take the path probe's wiring
rule (0.165 fF per gate on an input pin, 0.314 fF per device terminal
elsewhere).

| figure | from | to |
|---|---|---|
| clock edge | the driving inverter's input, 50% | the CLK pin, 50% |
| CLK-to-Q | the CLK pin, 50% | Q, 50%, with D 900 ns before the source's edge |
| setup | D, 50% | the CLK pin, 50% |

Setup is the latest D at which CLK-to-Q has grown by at most 10% over its
value with early D: 8 bisection steps from a bracket of D 700 ns before to
500 ns after the clock source's edge (4.7 ns a step). A bracket that does not
hold the change fails the run, and so does any Q that ends between 10% and
90% of VDD. The sum is clock edge + CLK-to-Q + setup for each D edge; the
worse edge counts. A negative setup means D may arrive after the CLK pin's
50% point, because the local clock inverter closes the master later.

### Candidates

Run: `studies/sizing/flop.py --build build/flop/run1 --extracted build/flop/extracted --jobs 3`
17.5 CPU-minutes, and the candidate strong from `--candidates strong --search-only`;
both ran on the sources of 4d98399 before its bisection, logic levels, setup criterion and commit
reader were taken from `path.py` instead of copies of them (the same code, not run again since). The
extracted wiring is a copy of `build/extracted` as `signoff extract` wrote it at be6b96a.

| candidate | what | fingers | columns | sites, estimate |
|---|---|---|---|---|
| **review** | two local clock inverters, the review probe's sizes (architecture section 9) | 68 | 52 | 78 |
| strong | review with the slave gate at 3/8 and the Q stage at 4/16 fingers | 76 | 58 | 87 |
| clocked | review with each keeper a clocked inverter | 68 | 52 | 78 |
| lean | two local clock inverters, about half the fingers | 45 | 34 | 51 |
| one | one local clock inverter, the CLK pin as the other phase | 58 | 44 | 66 |

Columns are a stage's larger count of nfet or pfet fingers, summed; sites
take 1.5 a column, the ratio of the drawn cells (6 sites for 4 columns, 9 for
6, 26 for 18). The kit's dfxtp_1 has 16 sites.

| candidate | corner | clock edge ns | CLK-to-Q D rise/fall ns | setup D rise/fall ns | sum, worse edge ns |
|---|---|---|---|---|---|
| strong | ss | 160.1 | 353.7 / 376.8 | -18.7 / -19.4 | 517.5 |
| **review** | ss | 160.1 | 355.7 / 377.3 | -23.6 / -19.4 | **518.0** |
| lean | ss | 147.1 | 370.3 / 377.2 | 34.3 / -7.5 | 551.7 |
| clocked | ss | 160.2 | 358.2 / 380.7 | -47.2 / -19.4 | 521.5 |
| one | ss | 337.6 | 392.5 / 512.7 | 358.7 / -78.4 | 1088.8 |
| strong | tt | 69.0 | 163.2 / 173.5 | -8.3 / -7.9 | 234.6 |
| review | tt | 69.0 | 163.4 / 173.0 | -8.4 / -8.0 | 234.1 |
| lean | tt | 63.2 | 166.6 / 171.5 | 9.3 / -5.0 | 239.0 |
| clocked | tt | 69.0 | 164.7 / 174.6 | -22.6 / -7.9 | 235.7 |
| one | tt | 146.0 | 182.5 / 232.7 | 159.9 / -30.0 | 488.4 |

The choice is review: strong is 0.5 ns faster at ss, less than one bisection
step, for 8 more fingers, and the bench takes the fewest fingers among the
candidates within one step of the least sum. One local inverter alone doubles
the sum: the CLK pin then drives the master and slave gates directly, the
clock edge on 18 such pins slows to 338 ns, and the master
closes early in that edge while the slave opens late. The worse edge of
review at ss is D fall, CLK-to-Q 377 ns of its 518 ns, and neither a stronger
Q stage nor clocked keepers move it: the slave opens only when the
re-inverted clock has switched.

### Sizes of the chosen flop

The rule table, part 4, holds them as `size.ag_dfxtp_1.*`; every nfet finger
is 0.42 um.

| stage | nets | nfet_01v8_lvt | pfet_01v8 |
|---|---|---|---|
| local clock | CLK to ckn | 1 x 0.42/0.50 | 4 x 0.55/0.15 |
| second clock | ckn to ckp | 2 x 0.42/0.50 | 8 x 0.55/0.15 |
| master gate, on while CLK is low | D to m; n on ckn, p on ckp | 2 x 0.42/0.50 | 8 x 0.55/0.15 |
| master inverter | m to mb | 2 x 0.42/0.50 | 10 x 0.55/0.15 |
| master keeper, on while CLK is high | mb to mk, mk to m; n on ckp, p on ckn | 1 x 0.42/0.35 each | 1 x 0.55/0.15 each |
| slave gate, on while CLK is high | mb to s; n on ckp, p on ckn | 2 x 0.42/0.50 | 6 x 0.55/0.15 |
| Q inverter | s to Q | 3 x 0.42/0.50 | 12 x 0.55/0.15 |
| slave keeper, on while CLK is low | Q to sk, sk to s; n on ckn, p on ckp | 1 x 0.42/0.35 each | 1 x 0.55/0.15 each |

The schematic `cells/ag_dfxtp_1` has these devices under the bench's names;
`tests/flop.test` writes its CDL afresh and compares it with the bench's
netlist device by device.

### Writes and retention

Same run, the chosen flop; every read is a node's value, which must lie
within 10% of VDD of the expected rail.

| check | what is read | tt | ss |
|---|---|---|---|
| writes at 0.5 V, 2000 ns period, D 1, 0, 1, 0 | m at the end of each low half; s and Q at the end of each high half | 12 reads right | 12 reads right |
| retention, CLK stopped low for ten 2000 ns periods, D toggled once a period | Q and s before each toggle, flops holding 1 and 0 | 40 reads right | 40 reads right |
| retention, CLK stopped high, the same | Q and m | 40 reads right | 40 reads right |
| writes at 0.3 V, 200 us period | as at 0.5 V | 12 reads right | 12 reads right |

The keepers are gated off while their latch is written, so a write never
fights them; the write reads show each stored node flipping within its half
period in both directions. At 0.3 V the bench runs at a corner of its own
(the kit's tt and ss models, 25 C), outside the locked limits; a trial write deck at a 40 us
period left s undecided at ss (245 mV), so 0.3 V is shown at 200 us only.

### Not run yet

The extracted cell (the layout waits on the schematic's tap ties), hold, the wrong-value point, the D pin
capacitance, energy, and the Q_N variant.

### Layout

`cells/ag_dfxtp_1/ag_dfxtp_1_row.tcl` draws the whole flop in one 2.72 um
row: every net routed, the pins on the kit's tracks, and a well tap and a
substrate tap of its own. It keeps the row script's name until the
schematic states the taps' ties (below); renamed `ag_dfxtp_1.tcl`, the
Makefile and `tests/lef.test` take it up.

| block | gates | what it holds | columns |
|---|---|---|---|
| pass_m | ckp, ckn | master gate pfets (D to m), the master keeper's nfet under the last; two ckn columns with the master gate's nfets, the keeper's pfet over the first | 10 |
| mkeep | mb | master keeper inverter, mb to mk | 1 |
| master | m | master inverter, m to mb | 10 |
| clock1 | CLK | CLK to ckn | 4 |
| clock2 | ckn | ckn to ckp; its poly bar runs on over pass_s's pfets | 8 |
| pass_s | ckn, ckp | slave gate pfets (mb to s), the slave keeper's nfet under the last; two ckp columns with the slave gate's nfets, the keeper's pfet over the first | 8 |
| skeep | Q | slave keeper inverter, Q to sk | 1 |
| out | s | Q inverter, s to Q | 12 |

Each latch keeps its own nets inside its pass block and keeper: the latch
node (m, s) on an li comb above the p row, the gate's input (D, mb) on the
channel route, the keeper node (mk, sk) above the p row and in met1. Only
ckn, ckp, m, mb and s run between blocks, in met1 over the inverters, on
tracks that leave CLK's track crossing free; no met2 is drawn. The first
drawing shared columns between the master and slave gates, which brought
six nets together where its two pass blocks met; keeping the latches apart
costs two columns with an nfet alone.

| figure | ag_dfxtp_1 | kit dfxtp_1 |
|---|---|---|
| sites | 70 (32.20 um) | 16 |
| columns | 54, 16 of them with an nfet | |
| gate length along the row | 13.10 um | |
| source/drain slots | 17.91 um | |

The finger counts force the excess: a pfet finger is at most 0.675 um wide
under the template (0.55 um chosen), so the 52 pfet fingers take 52 columns
at 0.43 um at least, 22.4 um before any nfet; the 16 nfet gates are 0.50 or
0.35 um long. Three slots break the diffusion (two of 0.80 um, and 1.24 um
between clock2 and pass_s, which holds the taps) and four are widened for
gate contacts (three to 0.48 um, one to 0.75 um that holds two).

A row cell this wide can't rely on the row's taps: Magic's rules want a tap
within 15 um of every diffusion (LU.2, LU.3). `ag::tap` (the template)
draws an n+ tap on VPWR and a p+ tap on VGND at x = 19.21 um, with the
implants turned over as in the kit's tap cell. The taps make VNB one net
with VGND and VPB one with VPWR, so the cell carries no VNB and VPB labels
and its LEF has the pins CLK, D, VGND, VPWR and Q, as the kit's tapped
cells drop their tied well pins. The schematic still puts the bodies on
VNB and VPB; lvs against it fails on them alone. It passes once the
schematic either states the ties (`ntap1` VPB to VPWR and `ptap1` VNB to
VGND, which signoff reads as wires, with the ports named in the cell's
`[[cell]]` entry) or drops VNB and VPB and puts the bodies on the rails.

| check | the schematic's CDL | CDL stating the ties | CDL with the bodies on the rails |
|---|---|---|---|
| drc | pass | pass | pass |
| lvs | fail: the bodies, and the LEF's pins against the `.subckt` line | pass | pass |
| pex | pass | pass | pass |
| lef | pass | pass | pass |
| abutment | pass | pass | pass |
| original | pass | pass | pass |

With the ties stated, signoff's extracted netlist joins VNB to VGND and VPB
to VPWR through 1 mOhm resistors: a deck that drives VPWR and VPB from two
sources splits the supply current between them.

Run: the script in Magic 8.3 with the kit's magicrc into a scratch folder,
on the working tree over deacda5 with this change, then `signoff run` with
`--only drc,lvs,pex,lef,abutment,original` on one-cell configurations of
the shape of `signoff/ag.toml` (the drawn GDS and LEF, the kit's tap, fill,
decap and dfrtp_2 as neighbours), the CDL from `scripts/xschem_cdl.sh` and
two copies of it edited as the table says. The script draws the finger
counts of the rule table within ranges it states; four other sets of counts
(19.32 to 27.60 um wide) passed drc, and lvs, pex and lef against copies of
the bodies-on-rails CDL scaled to them.

Not run: the seam study, the extracted cell through the flop bench or the
characteriser, a routed block, and antenna rules.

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
- The old cells' extracted figures were not run again through the moved
  bench, and no cell was redrawn for the nand2's extracted ratio of 1.26.

## Candidates

Every candidate of `make sizing` at 8e10cc7, by worst arc at ss FO4, in ns;
the chosen one in bold. "min in slew" is the fastest 20%-80% transition at
the DUT input. Half periods and time steps are under "The bench decks".

### ag_inv_1

| candidate | columns | ss FO4 rise | ss FO4 fall | ss FO4 ratio | ss FO2 rise | ss FO2 fall | tt FO4 rise | tt FO4 fall | tt FO2 rise | tt FO2 fall | min in slew ss/tt | passes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| n 2x0.42/0.35; p 4x0.67/0.15 | 4 | 111.9 | 144.4 | 1.29 | 68.3 | 81.5 | 50.0 | 67.7 | 30.3 | 38.0 | 22.1/10.7 | no: ratio 1.291 at ss |
| n 2x0.42/0.42; p 4x0.67/0.15 | 4 | 111.6 | 145.1 | 1.30 | 68.2 | 81.2 | 50.3 | 68.9 | 30.5 | 38.3 | 20.3/10.2 | no: ratio 1.300 at ss |
| n 2x0.42/0.30; p 4x0.67/0.15 | 4 | 115.1 | 147.3 | 1.28 | 70.1 | 83.9 | 51.0 | 68.2 | 30.8 | 38.6 | 25.3/11.8 | no: ratio 1.279 at ss |
| n 1x0.42/0.50; p 4x0.67/0.15 | 4 | 117.0 | 148.5 | 1.27 | 70.8 | 85.9 | 52.4 | 69.0 | 31.4 | 39.6 | 31.5/14.8 | no: ratio 1.270 at ss |
| n 1x0.42/0.42; p 4x0.67/0.15 | 4 | 119.1 | 148.9 | 1.25 | 72.0 | 86.8 | 52.0 | 67.8 | 31.2 | 39.2 | 34.0/15.0 | no: ratio 1.251 at ss |
| n 2x0.42/0.50; p 4x0.67/0.15 | 4 | 113.7 | 149.3 | 1.31 | 69.5 | 82.9 | 51.6 | 71.5 | 31.2 | 39.5 | 19.9/10.3 | no: ratio 1.313 at ss |
| n 2x0.42/0.35; p 4x0.55/0.15 | 4 | 119.6 | 149.9 | 1.25 | 73.7 | 84.6 | 52.2 | 67.8 | 31.9 | 38.1 | 21.3/10.1 | no: ratio 1.253 at ss |
| **n 1x0.42/0.42; p 4x0.55/0.15** | 4 | 122.3 | 150.3 | 1.23 | 74.7 | 87.7 | 52.5 | 66.2 | 31.9 | 38.4 | 31.4/13.7 | yes |
| n 1x0.42/0.50; p 4x0.55/0.15 | 4 | 121.0 | 150.7 | 1.25 | 74.0 | 87.3 | 53.1 | 67.6 | 32.2 | 39.0 | 29.2/13.6 | yes |
| n 2x0.42/0.42; p 4x0.55/0.15 | 4 | 120.4 | 151.4 | 1.26 | 74.2 | 84.7 | 52.9 | 69.3 | 32.3 | 38.6 | 19.9/9.7 | no: ratio 1.258 at ss |
| n 2x0.42/0.30; p 4x0.55/0.15 | 4 | 121.8 | 152.0 | 1.25 | 74.9 | 86.6 | 52.8 | 67.9 | 32.2 | 38.5 | 24.1/11.1 | yes |
| n 1x0.42/0.35; p 4x0.67/0.15 | 4 | 126.4 | 155.0 | 1.23 | 76.1 | 91.1 | 53.2 | 68.3 | 31.9 | 39.8 | 40.2/16.2 | yes |
| n 1x0.42/0.35; p 4x0.55/0.15 | 4 | 128.2 | 155.2 | 1.21 | 78.1 | 91.4 | 53.3 | 66.3 | 32.3 | 38.8 | 36.8/14.8 | yes |
| n 2x0.42/0.50; p 4x0.55/0.15 | 4 | 123.4 | 156.5 | 1.27 | 75.9 | 86.8 | 54.5 | 72.3 | 33.3 | 39.9 | 19.6/9.8 | no: ratio 1.269 at ss |
| n 2x0.42/0.25; p 4x0.67/0.15 | 4 | 125.8 | 157.2 | 1.25 | 76.0 | 90.7 | 54.7 | 71.2 | 32.9 | 40.7 | 33.6/14.7 | yes |
| n 2x0.42/0.25; p 4x0.55/0.15 | 4 | 130.7 | 160.6 | 1.23 | 79.8 | 92.7 | 55.9 | 70.4 | 33.9 | 40.4 | 31.4/13.6 | yes |
| n 1x0.42/0.42; p 3x0.67/0.15 | 3 | 127.5 | 161.8 | 1.27 | 78.7 | 94.9 | 54.9 | 72.7 | 33.7 | 42.3 | 31.6/14.0 | no: ratio 1.269 at ss |
| n 1x0.42/0.50; p 3x0.67/0.15 | 3 | 126.6 | 162.6 | 1.28 | 78.1 | 94.6 | 55.6 | 74.4 | 34.1 | 43.0 | 29.6/13.8 | no: ratio 1.285 at ss |
| n 2x0.42/0.35; p 3x0.67/0.15 | 3 | 126.8 | 163.3 | 1.29 | 78.9 | 92.6 | 55.5 | 75.4 | 34.3 | 42.5 | 22.4/10.7 | no: ratio 1.288 at ss |
| n 2x0.42/0.42; p 3x0.67/0.15 | 3 | 128.0 | 165.2 | 1.29 | 79.6 | 92.8 | 56.3 | 77.2 | 34.8 | 43.1 | 21.1/10.4 | no: ratio 1.291 at ss |
| n 2x0.42/0.30; p 3x0.67/0.15 | 3 | 128.6 | 165.4 | 1.29 | 79.8 | 94.6 | 55.9 | 75.4 | 34.5 | 42.8 | 25.0/11.6 | no: ratio 1.286 at ss |
| n 1x0.42/0.30; p 4x0.55/0.15 | 4 | 139.6 | 165.6 | 1.19 | 84.7 | 98.5 | 55.8 | 68.2 | 33.7 | 40.2 | 45.9/16.8 | yes |
| n 1x0.42/0.35; p 3x0.67/0.15 | 3 | 133.0 | 166.3 | 1.25 | 81.9 | 98.5 | 55.6 | 72.7 | 34.1 | 42.6 | 36.8/15.0 | no: ratio 1.251 at ss |
| n 1x0.42/0.42; p 3x0.55/0.15 | 3 | 134.8 | 167.0 | 1.24 | 84.1 | 98.1 | 56.8 | 72.4 | 35.2 | 42.2 | 30.0/13.1 | yes |
| n 1x0.42/0.30; p 4x0.67/0.15 | 4 | 139.7 | 167.1 | 1.20 | 83.7 | 99.1 | 56.2 | 70.7 | 33.6 | 41.4 | 50.5/18.6 | yes |
| n 1x0.42/0.50; p 3x0.55/0.15 | 3 | 134.8 | 168.6 | 1.25 | 84.0 | 98.2 | 57.8 | 74.3 | 35.7 | 43.0 | 28.3/13.0 | no: ratio 1.251 at ss |
| n 1x0.42/0.35; p 3x0.55/0.15 | 3 | 139.1 | 170.5 | 1.23 | 86.5 | 101.1 | 57.2 | 72.1 | 35.4 | 42.4 | 34.5/13.9 | yes |
| n 2x0.42/0.50; p 3x0.67/0.15 | 3 | 131.4 | 170.9 | 1.30 | 81.6 | 95.1 | 58.2 | 80.5 | 35.8 | 44.6 | 20.8/10.5 | no: ratio 1.300 at ss |
| n 2x0.42/0.35; p 3x0.55/0.15 | 3 | 139.1 | 172.7 | 1.24 | 87.2 | 97.9 | 59.3 | 76.8 | 36.9 | 43.3 | 22.3/10.4 | yes |
| n 2x0.42/0.25; p 3x0.67/0.15 | 3 | 136.8 | 173.9 | 1.27 | 84.4 | 100.7 | 58.7 | 77.9 | 36.0 | 44.7 | 31.9/14.0 | no: ratio 1.271 at ss |
| n 2x0.42/0.30; p 3x0.55/0.15 | 3 | 139.8 | 174.1 | 1.25 | 87.5 | 99.6 | 59.3 | 76.5 | 36.9 | 43.5 | 24.6/11.1 | yes |
| n 2x0.42/0.42; p 3x0.55/0.15 | 3 | 141.4 | 175.5 | 1.24 | 88.6 | 98.5 | 60.5 | 78.9 | 37.6 | 44.0 | 21.3/10.1 | yes |
| n 1x0.42/0.30; p 3x0.67/0.15 | 3 | 143.8 | 176.4 | 1.23 | 88.2 | 105.4 | 57.9 | 74.6 | 35.4 | 44.0 | 45.6/16.9 | yes |
| n 1x0.42/0.30; p 3x0.55/0.15 | 3 | 148.3 | 179.3 | 1.21 | 91.9 | 107.3 | 59.0 | 73.5 | 36.5 | 43.6 | 42.3/15.6 | yes |
| n 2x0.42/0.25; p 3x0.55/0.15 | 3 | 146.3 | 181.6 | 1.24 | 91.1 | 105.2 | 61.5 | 78.5 | 38.1 | 45.1 | 30.6/13.3 | yes |
| n 2x0.42/0.50; p 3x0.55/0.15 | 3 | 145.9 | 182.2 | 1.25 | 91.2 | 101.3 | 62.7 | 82.7 | 38.9 | 45.7 | 21.2/10.2 | yes |
| n 1x0.42/0.42; p 2x0.67/0.15 | 2 | 147.3 | 188.3 | 1.28 | 92.0 | 109.5 | 61.7 | 82.5 | 38.3 | 47.6 | 29.6/13.1 | no: ratio 1.278 at ss |
| n 1x0.42/0.35; p 2x0.67/0.15 | 2 | 150.3 | 190.8 | 1.27 | 93.7 | 112.0 | 61.6 | 81.8 | 38.3 | 47.6 | 33.3/13.7 | no: ratio 1.270 at ss |
| n 1x0.42/0.50; p 2x0.67/0.15 | 2 | 148.2 | 191.0 | 1.29 | 92.6 | 110.1 | 62.9 | 85.0 | 39.0 | 48.7 | 28.2/13.0 | no: ratio 1.288 at ss |
| n 1x0.42/0.25; p 4x0.55/0.15 | 4 | 169.2 | 193.0 | 1.14 | 101.6 | 116.2 | 62.6 | 74.0 | 37.7 | 44.0 | 65.1/21.9 | yes |
| n 1x0.42/0.25; p 4x0.67/0.15 | 4 | 173.4 | 198.4 | 1.14 | 102.8 | 119.0 | 64.1 | 77.3 | 38.1 | 45.8 | 60.9/24.4 | yes |
| n 1x0.42/0.30; p 2x0.67/0.15 | 2 | 158.0 | 198.5 | 1.26 | 98.2 | 117.6 | 63.1 | 82.9 | 39.1 | 48.6 | 40.1/15.2 | no: ratio 1.256 at ss |
| n 2x0.42/0.35; p 2x0.67/0.15 | 2 | 157.6 | 199.6 | 1.27 | 98.9 | 112.2 | 66.5 | 89.6 | 41.5 | 50.0 | 24.0/11.2 | no: ratio 1.267 at ss |
| n 2x0.42/0.30; p 2x0.67/0.15 | 2 | 157.0 | 200.5 | 1.28 | 98.5 | 113.6 | 66.0 | 89.0 | 41.2 | 50.1 | 25.8/11.8 | no: ratio 1.277 at ss |
| n 1x0.42/0.42; p 2x0.55/0.15 | 2 | 162.6 | 200.7 | 1.23 | 102.5 | 117.0 | 66.1 | 84.3 | 41.4 | 48.8 | 29.4/12.7 | yes |
| n 1x0.42/0.35; p 2x0.55/0.15 | 2 | 164.3 | 202.4 | 1.23 | 103.4 | 119.1 | 65.7 | 83.3 | 41.2 | 48.6 | 32.7/13.3 | yes |
| n 1x0.42/0.25; p 3x0.55/0.15 | 3 | 173.3 | 202.9 | 1.17 | 106.6 | 123.1 | 64.7 | 78.4 | 39.8 | 46.9 | 62.1/20.0 | yes |
| n 1x0.42/0.25; p 3x0.67/0.15 | 3 | 172.3 | 202.9 | 1.18 | 104.7 | 122.8 | 64.4 | 80.1 | 39.2 | 47.8 | 67.7/21.9 | yes |
| n 2x0.42/0.42; p 2x0.67/0.15 | 2 | 161.3 | 203.3 | 1.26 | 101.1 | 113.2 | 68.3 | 92.3 | 42.5 | 51.1 | 23.3/11.0 | no: ratio 1.260 at ss |
| n 1x0.42/0.50; p 2x0.55/0.15 | 2 | 164.5 | 204.2 | 1.24 | 103.6 | 118.0 | 67.6 | 87.1 | 42.3 | 50.0 | 28.3/12.7 | yes |
| n 2x0.42/0.25; p 2x0.67/0.15 | 2 | 161.8 | 207.7 | 1.28 | 101.0 | 119.1 | 67.6 | 90.8 | 42.0 | 51.7 | 30.9/13.6 | no: ratio 1.284 at ss |
| n 1x0.42/0.30; p 2x0.55/0.15 | 2 | 170.6 | 209.3 | 1.23 | 107.1 | 124.3 | 66.7 | 84.1 | 41.8 | 49.5 | 38.7/14.6 | yes |
| n 2x0.42/0.50; p 2x0.67/0.15 | 2 | 167.3 | 211.8 | 1.27 | 104.5 | 116.8 | 71.1 | 97.0 | 44.1 | 53.2 | 23.4/11.2 | no: ratio 1.266 at ss |
| n 2x0.42/0.35; p 2x0.55/0.15 | 2 | 179.1 | 216.8 | 1.21 | 113.1 | 121.9 | 73.1 | 93.2 | 45.9 | 52.1 | 25.2/11.2 | yes |
| n 2x0.42/0.30; p 2x0.55/0.15 | 2 | 177.3 | 217.1 | 1.22 | 112.0 | 123.1 | 72.2 | 92.3 | 45.4 | 52.0 | 26.7/11.7 | yes |
| n 1x0.42/0.25; p 2x0.67/0.15 | 2 | 180.1 | 219.8 | 1.22 | 111.1 | 131.9 | 67.9 | 87.3 | 41.9 | 51.7 | 57.4/19.0 | yes |
| n 2x0.42/0.42; p 2x0.55/0.15 | 2 | 184.4 | 221.5 | 1.20 | 116.2 | 123.3 | 75.5 | 96.5 | 47.3 | 53.4 | 24.6/11.1 | yes |
| n 2x0.42/0.25; p 2x0.55/0.15 | 2 | 180.3 | 223.7 | 1.24 | 113.5 | 128.3 | 73.2 | 93.7 | 45.8 | 53.4 | 31.1/13.4 | yes |
| n 1x0.42/0.25; p 2x0.55/0.15 | 2 | 190.1 | 228.7 | 1.20 | 118.5 | 137.6 | 70.9 | 88.0 | 44.2 | 52.3 | 54.4/18.0 | yes |
| n 2x0.42/0.50; p 2x0.55/0.15 | 2 | 192.0 | 231.4 | 1.20 | 120.5 | 127.5 | 78.8 | 101.7 | 49.2 | 55.7 | 24.9/11.4 | yes |
| n 1x0.42/0.42; p 1x0.67/0.15 | 1 | 238.8 | 291.3 | 1.22 | 155.0 | 171.8 | 90.5 | 117.1 | 58.4 | 68.4 | 37.6/15.6 | no: not rail to rail at ss within the half period |
| n 1x0.42/0.35; p 1x0.67/0.15 | 1 | 236.6 | 291.8 | 1.23 | 153.7 | 173.8 | 88.9 | 115.0 | 57.5 | 67.9 | 39.7/16.0 | no: not rail to rail at ss within the half period |
| n 1x0.42/0.50; p 1x0.67/0.15 | 1 | 244.4 | 297.7 | 1.22 | 158.2 | 173.8 | 93.2 | 121.4 | 60.0 | 70.3 | 37.1/15.8 | no: not rail to rail at ss within the half period |
| n 1x0.42/0.30; p 1x0.67/0.15 | 1 | 239.4 | 298.7 | 1.25 | 155.3 | 179.4 | 88.9 | 115.5 | 57.5 | 68.7 | 44.1/16.9 | no: not rail to rail at ss within the half period |
| n 1x0.42/0.25; p 1x0.67/0.15 | 1 | 253.4 | 318.2 | 1.26 | 163.4 | 193.3 | 91.5 | 119.3 | 59.0 | 71.7 | 56.1/19.5 | no: not rail to rail at ss within the half period; ratio 1.256 at ss |
| n 2x0.42/0.30; p 1x0.67/0.15 | 2 | 272.3 | 323.9 | 1.19 | 176.0 | 184.9 | 103.1 | 131.7 | 66.3 | 74.6 | 38.3/16.0 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.35; p 1x0.67/0.15 | 2 | 278.7 | 324.0 | 1.16 | 179.6 | 183.2 | 105.6 | 133.3 | 67.7 | 74.9 | 37.5/15.7 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 1x0.42/0.35; p 1x0.55/0.15 | 1 | 278.4 | 326.5 | 1.17 | 181.8 | 194.6 | 99.3 | 121.1 | 64.5 | 71.6 | 42.7/16.3 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 1x0.42/0.42; p 1x0.55/0.15 | 1 | 282.6 | 326.6 | 1.16 | 184.3 | 192.7 | 101.4 | 123.5 | 65.7 | 72.3 | 40.9/16.0 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.42; p 1x0.67/0.15 | 2 | 290.0 | 331.6 | 1.14 | 185.9 | 185.5 | 109.9 | 138.3 | 70.1 | 76.8 | 37.5/15.8 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.25; p 1x0.67/0.15 | 2 | 269.9 | 332.3 | 1.23 | 174.5 | 191.9 | 102.2 | 133.2 | 65.8 | 76.3 | 41.4/17.2 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 1x0.42/0.30; p 1x0.55/0.15 | 1 | 279.3 | 333.3 | 1.19 | 182.3 | 200.4 | 98.8 | 121.3 | 64.2 | 72.3 | 46.5/17.1 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 1x0.42/0.50; p 1x0.55/0.15 | 1 | 290.3 | 334.4 | 1.15 | 188.7 | 195.3 | 104.6 | 128.3 | 67.6 | 74.4 | 40.7/16.2 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.50; p 1x0.67/0.15 | 2 | 304.1 | 347.0 | 1.14 | 193.8 | 192.1 | 115.4 | 146.1 | 73.3 | 80.4 | 38.2/16.2 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 1x0.42/0.25; p 1x0.55/0.15 | 1 | 290.7 | 352.8 | 1.21 | 188.9 | 214.5 | 100.7 | 124.8 | 65.4 | 75.2 | 57.3/19.5 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.30; p 1x0.55/0.15 | 2 | 327.0 | 366.9 | 1.12 | 211.8 | 209.2 | 117.1 | 140.4 | 75.5 | 79.6 | 43.0/16.7 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.35; p 1x0.55/0.15 | 2 | 336.1 | 367.4 | 1.09 | 216.8 | 207.5 | 120.2 | 142.4 | 77.2 | 79.9 | 42.3/16.5 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.25; p 1x0.55/0.15 | 2 | 321.6 | 375.6 | 1.17 | 208.7 | 216.8 | 115.3 | 141.6 | 74.5 | 81.2 | 45.6/17.8 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.42; p 1x0.55/0.15 | 2 | 351.1 | 376.6 | 1.07 | 225.0 | 210.3 | 125.6 | 148.0 | 80.3 | 82.2 | 42.6/16.7 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.50; p 1x0.55/0.15 | 2 | 369.4 | 394.6 | 1.07 | 235.0 | 218.0 | 132.2 | 156.7 | 84.0 | 86.1 | 43.4/17.1 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |

### ag_nand2_1

| candidate | columns | ss FO4 rise | ss FO4 fall | ss FO4 ratio | ss FO2 rise | ss FO2 fall | tt FO4 rise | tt FO4 fall | tt FO2 rise | tt FO2 fall | min in slew ss/tt | passes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| **n 2x0.42/0.35; p 3x0.67/0.15** | 6 | 171.2 | 209.3 | 1.22 | 114.0 | 132.3 | 75.5 | 96.2 | 49.8 | 60.5 | 40.5/19.6 | yes |
| n 2x0.42/0.50; p 3x0.67/0.15 | 6 | 174.7 | 211.5 | 1.21 | 117.1 | 130.9 | 78.6 | 100.1 | 52.1 | 61.8 | 34.6/18.3 | yes |
| n 2x0.42/0.35; p 3x0.55/0.15 | 6 | 185.4 | 218.6 | 1.18 | 124.7 | 137.9 | 79.8 | 97.1 | 53.2 | 61.0 | 38.3/18.3 | yes |
| n 2x0.42/0.50; p 3x0.55/0.15 | 6 | 192.5 | 223.4 | 1.16 | 130.3 | 137.9 | 84.1 | 102.0 | 56.3 | 62.9 | 33.2/17.2 | yes |
| n 1x0.42/0.50; p 3x0.67/0.15 | 6 | 182.2 | 223.5 | 1.23 | 120.2 | 145.2 | 81.1 | 101.8 | 52.9 | 65.7 | 62.7/29.4 | yes |
| n 1x0.42/0.50; p 3x0.55/0.15 | 6 | 190.2 | 227.2 | 1.19 | 126.9 | 147.5 | 82.8 | 100.4 | 54.7 | 64.9 | 57.8/26.9 | yes |
| n 2x0.42/0.25; p 3x0.67/0.15 | 6 | 197.1 | 244.5 | 1.24 | 129.3 | 158.7 | 84.3 | 107.7 | 54.9 | 69.3 | 68.7/29.4 | yes |
| n 1x0.42/0.35; p 3x0.55/0.15 | 6 | 204.0 | 245.4 | 1.20 | 135.2 | 162.2 | 83.3 | 100.9 | 54.9 | 66.2 | 76.4/30.0 | yes |
| n 1x0.42/0.35; p 3x0.67/0.15 | 6 | 199.9 | 245.5 | 1.23 | 131.1 | 162.1 | 82.6 | 103.3 | 53.8 | 67.6 | 83.5/32.9 | yes |
| n 2x0.42/0.35; p 2x0.67/0.15 | 4 | 205.9 | 246.5 | 1.20 | 138.7 | 153.2 | 87.5 | 110.3 | 58.5 | 68.2 | 36.7/17.6 | yes |
| n 1x0.42/0.50; p 2x0.67/0.15 | 4 | 203.5 | 247.3 | 1.21 | 135.7 | 157.9 | 87.6 | 109.9 | 57.9 | 69.8 | 52.9/24.8 | yes |
| n 2x0.42/0.25; p 3x0.55/0.15 | 6 | 206.1 | 249.7 | 1.21 | 136.7 | 161.9 | 86.6 | 107.0 | 57.0 | 68.8 | 63.5/27.1 | yes |
| n 2x0.42/0.50; p 2x0.67/0.15 | 4 | 217.5 | 254.9 | 1.17 | 147.5 | 155.0 | 93.5 | 117.0 | 62.8 | 71.0 | 32.9/16.9 | yes |
| n 1x0.42/0.50; p 2x0.55/0.15 | 4 | 222.8 | 260.8 | 1.17 | 150.1 | 166.5 | 93.0 | 111.6 | 62.2 | 71.0 | 50.5/23.4 | yes |
| n 1x0.42/0.35; p 2x0.67/0.15 | 4 | 213.1 | 261.1 | 1.23 | 141.1 | 170.0 | 86.9 | 109.1 | 57.2 | 70.4 | 68.8/27.3 | yes |
| n 2x0.42/0.35; p 2x0.55/0.15 | 4 | 232.5 | 265.7 | 1.14 | 158.2 | 164.9 | 95.7 | 114.2 | 64.6 | 70.6 | 36.2/16.9 | yes |
| n 1x0.42/0.35; p 2x0.55/0.15 | 4 | 228.5 | 271.7 | 1.19 | 153.0 | 176.9 | 91.3 | 109.8 | 60.8 | 71.0 | 64.7/25.6 | yes |
| n 2x0.42/0.25; p 2x0.67/0.15 | 4 | 221.2 | 273.7 | 1.24 | 146.6 | 174.6 | 92.3 | 118.7 | 60.8 | 75.2 | 58.3/25.1 | yes |
| n 2x0.42/0.50; p 2x0.55/0.15 | 4 | 249.1 | 276.9 | 1.11 | 170.6 | 168.1 | 103.4 | 122.0 | 70.1 | 73.9 | 33.2/16.5 | yes |
| n 2x0.42/0.25; p 2x0.55/0.15 | 4 | 242.5 | 290.1 | 1.20 | 162.6 | 184.9 | 98.6 | 121.4 | 65.7 | 76.9 | 55.6/23.8 | yes |
| n 1x0.42/0.25; p 3x0.55/0.15 | 6 | 281.6 | 344.2 | 1.22 | 184.1 | 232.2 | 100.9 | 122.7 | 65.8 | 81.8 | 98.8/40.2 | yes |
| n 1x0.42/0.25; p 2x0.67/0.15 | 4 | 281.5 | 348.8 | 1.24 | 183.6 | 232.3 | 102.0 | 128.3 | 66.5 | 84.3 | 110.2/42.4 | yes |
| n 1x0.42/0.25; p 2x0.55/0.15 | 4 | 289.1 | 352.1 | 1.22 | 190.8 | 234.9 | 104.3 | 127.2 | 68.7 | 83.9 | 122.5/39.4 | yes |
| n 1x0.42/0.25; p 3x0.67/0.15 | 6 | 286.9 | 355.1 | 1.24 | 185.6 | 239.0 | 102.8 | 127.8 | 66.3 | 84.9 | 93.2/38.7 | yes |
| n 1x0.42/0.50; p 1x0.67/0.15 | 2 | 324.2 | 370.5 | 1.14 | 226.3 | 238.3 | 125.1 | 150.9 | 86.6 | 96.6 | 54.3/24.3 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 1x0.42/0.35; p 1x0.67/0.15 | 2 | 318.6 | 375.5 | 1.18 | 221.0 | 246.6 | 119.9 | 146.5 | 82.8 | 95.5 | 65.1/25.8 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.35; p 1x0.67/0.15 | 4 | 359.8 | 393.5 | 1.09 | 252.5 | 246.1 | 136.8 | 161.3 | 95.3 | 100.3 | 45.1/19.9 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 1x0.42/0.50; p 1x0.55/0.15 | 2 | 382.5 | 413.0 | 1.08 | 269.0 | 265.1 | 139.7 | 158.6 | 97.4 | 101.4 | 55.9/24.0 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.50; p 1x0.67/0.15 | 4 | 395.0 | 413.3 | 1.05 | 278.0 | 252.4 | 150.7 | 173.6 | 105.2 | 105.6 | 44.1/20.1 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 1x0.42/0.35; p 1x0.55/0.15 | 2 | 370.3 | 415.4 | 1.12 | 259.1 | 272.4 | 132.8 | 153.1 | 92.4 | 99.8 | 65.3/25.3 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.25; p 1x0.67/0.15 | 4 | 353.5 | 417.9 | 1.18 | 245.2 | 267.7 | 134.2 | 167.6 | 92.4 | 106.7 | 59.4/25.1 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.35; p 1x0.55/0.15 | 4 | 433.2 | 444.2 | 1.03 | 305.9 | 277.3 | 155.7 | 171.6 | 109.1 | 106.6 | 48.6/20.2 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 1x0.42/0.25; p 1x0.67/0.15 | 2 | 364.1 | 447.5 | 1.23 | 249.2 | 301.1 | 128.7 | 161.8 | 87.9 | 107.6 | 116.8/37.3 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.25; p 1x0.55/0.15 | 4 | 417.7 | 468.1 | 1.12 | 292.1 | 299.2 | 150.5 | 177.1 | 104.4 | 112.5 | 61.1/24.8 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 2x0.42/0.50; p 1x0.55/0.15 | 4 | 479.8 | 468.2 | 1.02 | 339.2 | 285.2 | 172.7 | 185.5 | 121.2 | 112.6 | 48.4/20.6 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |
| n 1x0.42/0.25; p 1x0.55/0.15 | 2 | 407.9 | 484.3 | 1.19 | 281.6 | 325.2 | 139.5 | 167.4 | 96.1 | 111.3 | 112.7/35.9 | no: not rail to rail at ss within the half period; not rail to rail at tt within the half period |

### ag_xor2_1

| candidate | columns | ss FO4 rise | ss FO4 fall | ss FO4 ratio | ss FO2 rise | ss FO2 fall | tt FO4 rise | tt FO4 fall | tt FO2 rise | tt FO2 fall | min in slew ss/tt | passes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pass gates: n L 0.35, out 2; p in 3, pass 2, out 4 | 14 | 320.7 | 444.7 | 1.39 | 229.9 | 275.2 | 135.4 | 202.1 | 96.0 | 123.8 | 31.1/14.6 | no: ratio 1.386 at ss |
| **4 nand2: n L 0.50; p mid 2, side 2, out 3** | 18 | 509.5 | 519.6 | 1.02 | 418.3 | 401.0 | 216.2 | 227.1 | 175.9 | 173.9 | 71.7/33.3 | yes |
| 4 nand2: n L 0.50; p mid 3, side 3, out 3 | 24 | 502.7 | 536.9 | 1.07 | 392.8 | 398.6 | 217.9 | 237.7 | 169.2 | 175.8 | 79.1/37.0 | yes |
| 4 nand2: n L 0.50; p mid 3, side 2, out 3 | 20 | 465.2 | 547.2 | 1.18 | 364.4 | 418.5 | 201.4 | 239.3 | 156.8 | 181.6 | 76.0/35.4 | yes |
| 4 nand2: n L 0.50; p mid 2, side 3, out 3 | 22 | 553.9 | 509.2 | 1.09 | 453.5 | 381.1 | 235.3 | 225.5 | 190.9 | 168.1 | 74.7/34.9 | yes |
| 4 nand2: n L 0.50; p mid 2, side 2, out 2 | 16 | 582.8 | 594.4 | 1.02 | 458.6 | 437.8 | 242.9 | 255.1 | 190.1 | 187.3 | 66.5/31.1 | yes |
| nor2+a21oi: n L 0.25; p nor 4, oi 3 | 17 | 753.5 | 766.2 | 1.02 | 464.4 | 455.1 | 327.5 | 291.2 | 198.7 | 170.4 | 114.3/37.0 | yes |
