# Sizing study: ag_inv_1, ag_nand2_1, ag_xor2_1 at 0.5 V

Every figure here was printed by `make sizing` (`bash benches/sizing/run.sh`)
at commit e3eec6a, with ngspice-45 and the kit at `/opt/pdk`. The run took
13.5 CPU-minutes (user time; 3 min 20 s wall on 8 cores, while the seam study
ran beside it). It writes each ngspice run into its own folder under
build/sizing/ and prints the tables below; build/sizing/summary.md holds the
same text.

## Conditions

- VDD = 0.5 V, 25 C, the kit's combined ngspice model library, sections
  `tt` and `ss`, with the kit's ngspice start-up settings (`ngbehavior=hsa`,
  `ng_nomodcheck`) and `set num_threads=1` in every deck (and in its
  `.spiceinit`); `.options reltol=1e-3 abstol=1e-15 vntol=1e-7 method=gear`.
- Pull-downs `sky130_fd_pr__nfet_01v8_lvt`, each finger W = 0.42 um;
  pull-ups `sky130_fd_pr__pfet_01v8`, each finger W 0.42 to 0.67 um.
  Source and drain area and perimeter follow the kit's xschem device
  defaults (0.29 um diffusion beyond the gate). No wiring or extracted
  parasitics: these are schematic-level numbers.
- Bench, one chain per candidate and input arc: ideal 20 ns ramp ->
  pre-driver (a copy of the cell) -> driver (a copy of the cell, loaded by
  the DUT and 3 more copies, so the DUT sees an FO4-shaped slope) -> DUT ->
  4 copies of the cell's same input (FO4). The other inputs are held at
  their non-controlling value (nand2: the other input at 1); xor2 has no
  controlling value, so each input is driven with the other at 0
  (non-inverting arc) and at 1 (inverting arc): four arcs.
- Delay: 50 % of VDD at the DUT input to 50 % of VDD at the DUT output.
  "rise" and "fall" name the output edge. For a multi-input cell the table
  gives the worst rise over all arcs and the worst fall over all arcs, and
  their ratio (larger over smaller).
- Criterion: ratio at most 1.25 at tt; output settled within 5 % of each
  rail at the end of each half period at tt and at ss (rail to rail); the
  maximum time step at most 1/20 of the fastest 10-90 % DUT input slew of
  that candidate (steps per cell and corner: inv 0.8/2.5 ns, nand2 1/3 ns,
  xor2 2.5/10 ns at tt/ss; half periods inv 1/2.5 us, nand2 1/3 us, xor2
  2.5/8 us).
- Choice: among the candidates that pass, the fewest fingers in the cell;
  ties go to the smallest worst-arc delay at tt. The chosen sizing is then
  simulated again alone (one deck per cell and corner); its figures equal
  the sweep's, so the candidates sharing a deck do not disturb each other.
- Candidate notation: `n 1x0.42/0.18` = nfet, 1 finger of W 0.42 um,
  L 0.18 um; `p 2x0.55/0.15` likewise for the pfet. For xor2,
  `n L a/b` = L of the nor2 nfets / of the a21oi nfets (all nfets 1 finger),
  `p nor` = the two series pfets of the nor2, `p oi` = the three pfets of the
  a21oi (all pfets at L 0.15).

What the sweep shows about the devices at 0.5 V: the nfet_01v8_lvt pulls
harder as L grows from 0.15 to 0.25 um (inverter fall at ss 325 ns at L 0.15,
287 ns at 0.18, 241 ns at 0.25, same pfet), while the pfet_01v8 loses fast
with L (inverter with p 2x0.67: 75/79 ns at L 0.15, 143/159 ns at L 0.18).
So the pfet stays at L = 0.15 and the nfet L is the balance knob. In a
self-loaded FO4 bench a wider pfet also loads the previous stage, so beyond
about 0.55 um per finger it buys nothing (inverter p 2x0.67 is slower than
p 2x0.42).

## ag_inv_1

Chosen: 2 fingers (one per device).

| device | type | W (um) | L (um) | fingers | D G S B |
|---|---|---|---|---|---|
| MN0 | nfet_01v8_lvt | 0.42 | 0.18 | 1 | Y A VGND VNB |
| MP0 | pfet_01v8 | 0.55 | 0.15 | 1 | Y A VPWR VPB |

| corner | rise ns | fall ns | ratio |
|---|---|---|---|
| tt | 62.6 | 75.9 | 1.21 |
| ss | 216.6 | 243.9 | 1.13 |

Chosen sizing simulated alone:

| candidate | fingers | tt rise ns | tt fall ns | tt ratio | ss rise ns | ss fall ns | ss ratio | min in slew tt/ss ns | passes |
|---|---|---|---|---|---|---|---|---|---|
| n 1x0.42/0.18; p 1x0.55/0.15 | 2 | 62.6 | 75.9 | 1.21 | 216.6 | 243.9 | 1.13 | 39.1/179.0 | yes |

| arc | tt rise ns | tt fall ns | ss rise ns | ss fall ns |
|---|---|---|---|---|
| A | 62.6 | 75.9 | 216.6 | 243.9 |

tt: DUT input slew (10-90 %) 39.1 to 74.7 ns, max step 0.8 ns; settled output: high >= 500.0 mV, low <= 0.01 mV

ss: DUT input slew (10-90 %) 179.0 to 193.9 ns, max step 2.5 ns; settled output: high >= 500.0 mV, low <= 0.01 mV

Candidates tried (sweep):

| candidate | fingers | tt rise ns | tt fall ns | tt ratio | ss rise ns | ss fall ns | ss ratio | min in slew tt/ss ns | passes |
|---|---|---|---|---|---|---|---|---|---|
| n 1x0.42/0.15; p 1x0.42/0.15 | 2 | 72.9 | 84.4 | 1.16 | 313.4 | 325.4 | 1.04 | 41.5/251.6 | yes |
| n 1x0.42/0.15; p 1x0.55/0.15 | 2 | 67.5 | 78.3 | 1.16 | 289.3 | 292.8 | 1.01 | 48.0/191.4 | yes |
| n 1x0.42/0.15; p 1x0.67/0.15 | 2 | 68.4 | 80.4 | 1.17 | 295.5 | 296.9 | 1.00 | 54.1/176.0 | yes |
| n 1x0.42/0.15; p 2x0.42/0.15 | 3 | 68.1 | 71.2 | 1.05 | 302.8 | 281.6 | 1.08 | 58.0/155.7 | yes |
| n 1x0.42/0.15; p 2x0.55/0.15 | 3 | 70.2 | 72.5 | 1.03 | 313.3 | 302.4 | 1.04 | 50.9/136.6 | yes |
| n 1x0.42/0.15; p 2x0.67/0.15 | 3 | 75.2 | 78.6 | 1.05 | 335.7 | 332.0 | 1.01 | 51.2/138.1 | yes |
| n 1x0.42/0.18; p 1x0.42/0.15 | 2 | 69.2 | 83.0 | 1.20 | 251.1 | 286.9 | 1.14 | 34.5/151.0 | yes |
| n 1x0.42/0.18; p 1x0.55/0.15 | 2 | 62.6 | 75.9 | 1.21 | 216.6 | 243.9 | 1.13 | 39.1/179.0 | yes |
| n 1x0.42/0.18; p 1x0.67/0.15 | 2 | 62.6 | 77.4 | 1.24 | 215.8 | 240.5 | 1.11 | 43.8/174.7 | yes |
| n 1x0.42/0.18; p 2x0.42/0.15 | 3 | 61.6 | 67.6 | 1.10 | 217.9 | 222.1 | 1.02 | 46.1/153.2 | yes |
| n 1x0.42/0.18; p 2x0.55/0.15 | 3 | 62.2 | 67.5 | 1.09 | 221.6 | 224.5 | 1.01 | 51.6/126.1 | yes |
| n 1x0.42/0.18; p 2x0.67/0.15 | 3 | 66.1 | 72.5 | 1.10 | 236.5 | 240.3 | 1.02 | 51.5/122.8 | yes |
| n 1x0.42/0.25; p 1x0.42/0.15 | 2 | 60.7 | 76.9 | 1.27 | 195.0 | 240.5 | 1.23 | 17.9/55.0 | no |
| n 1x0.42/0.25; p 1x0.55/0.15 | 2 | 50.7 | 67.8 | 1.34 | 144.1 | 187.9 | 1.30 | 18.5/54.8 | no |
| n 1x0.42/0.25; p 1x0.67/0.15 | 2 | 48.5 | 67.5 | 1.39 | 132.2 | 176.4 | 1.33 | 19.9/58.2 | no |
| n 1x0.42/0.25; p 2x0.42/0.15 | 3 | 46.0 | 57.4 | 1.25 | 127.4 | 155.6 | 1.22 | 19.4/57.5 | yes |
| n 1x0.42/0.25; p 2x0.55/0.15 | 3 | 42.1 | 54.1 | 1.29 | 111.4 | 138.4 | 1.24 | 22.6/68.5 | no |
| n 1x0.42/0.25; p 2x0.67/0.15 | 3 | 42.6 | 56.3 | 1.32 | 111.4 | 139.2 | 1.25 | 25.8/78.0 | no |
| n 1x0.42/0.15; p 2x0.67/0.18 | 3 | 143.0 | 158.7 | 1.11 | 503.2 | 482.9 | 1.04 | 82.8/317.5 | yes |

Traded: with L 0.15 and the same pfet the ratio is 1.16, but the cell is 3 %
slower at tt (78.3 against 75.9 ns worst) and 20 % slower at ss (292.8
against 243.9 ns); the chosen one keeps only 0.04 of margin to the 1.25 limit,
which extraction may eat (see below). A third finger (second pfet finger,
n L 0.18, p 2x0.42) brings the ratio to 1.10 and the worst tt delay to
67.6 ns for one more poly column.

## ag_nand2_1

Chosen: 4 fingers (one per device).

| device | type | W (um) | L (um) | fingers | D G S B |
|---|---|---|---|---|---|
| MNA | nfet_01v8_lvt | 0.42 | 0.25 | 1 | Y A n1 VNB |
| MNB | nfet_01v8_lvt | 0.42 | 0.25 | 1 | n1 B VGND VNB |
| MPA | pfet_01v8 | 0.42 | 0.15 | 1 | Y A VPWR VPB |
| MPB | pfet_01v8 | 0.42 | 0.15 | 1 | Y B VPWR VPB |

| corner | worst rise ns | worst fall ns | ratio |
|---|---|---|---|
| tt | 79.7 | 94.3 | 1.18 |
| ss | 258.2 | 293.9 | 1.14 |

The worst arc is B (the input next to VGND) for both edges.

Chosen sizing simulated alone:

| candidate | fingers | tt rise ns | tt fall ns | tt ratio | ss rise ns | ss fall ns | ss ratio | min in slew tt/ss ns | passes |
|---|---|---|---|---|---|---|---|---|---|
| n 1x0.42/0.25; p 1x0.42/0.15 | 4 | 79.7 | 94.3 | 1.18 | 258.2 | 293.9 | 1.14 | 30.6/94.6 | yes |

| arc | tt rise ns | tt fall ns | ss rise ns | ss fall ns |
|---|---|---|---|---|
| A | 72.8 | 85.7 | 234.7 | 269.3 |
| B | 79.7 | 94.3 | 258.2 | 293.9 |

tt: DUT input slew (10-90 %) 30.6 to 118.4 ns, max step 1 ns; settled output: high >= 499.9 mV, low <= 0.01 mV

ss: DUT input slew (10-90 %) 94.6 to 370.1 ns, max step 3 ns; settled output: high >= 499.9 mV, low <= 0.01 mV

Candidates tried (sweep):

| candidate | fingers | tt rise ns | tt fall ns | tt ratio | ss rise ns | ss fall ns | ss ratio | min in slew tt/ss ns | passes |
|---|---|---|---|---|---|---|---|---|---|
| n 1x0.42/0.15; p 1x0.42/0.15 | 4 | 107.3 | 129.0 | 1.20 | 523.0 | 595.8 | 1.14 | 91.7/300.7 | yes |
| n 1x0.42/0.15; p 1x0.55/0.15 | 4 | 105.5 | 127.9 | 1.21 | 507.7 | 603.8 | 1.19 | 77.7/244.8 | yes |
| n 1x0.42/0.15; p 2x0.42/0.15 | 6 | 110.0 | 125.4 | 1.14 | 538.0 | 627.6 | 1.17 | 64.4/210.3 | yes |
| n 1x0.42/0.18; p 1x0.42/0.15 | 4 | 99.4 | 120.2 | 1.21 | 382.0 | 449.7 | 1.18 | 75.8/296.5 | yes |
| n 1x0.42/0.18; p 1x0.55/0.15 | 4 | 94.7 | 117.0 | 1.24 | 358.5 | 428.6 | 1.20 | 78.7/222.1 | yes |
| n 1x0.42/0.18; p 2x0.42/0.15 | 6 | 97.2 | 112.1 | 1.15 | 373.3 | 424.9 | 1.14 | 64.2/181.3 | yes |
| n 1x0.42/0.20; p 1x0.42/0.15 | 4 | 87.5 | 106.0 | 1.21 | 306.7 | 362.0 | 1.18 | 51.5/206.0 | yes |
| n 1x0.42/0.20; p 1x0.55/0.15 | 4 | 79.3 | 100.0 | 1.26 | 261.8 | 324.0 | 1.24 | 59.7/219.2 | no |
| n 1x0.42/0.20; p 2x0.42/0.15 | 6 | 77.4 | 92.1 | 1.19 | 262.4 | 304.6 | 1.16 | 64.7/172.2 | yes |
| n 1x0.42/0.25; p 1x0.42/0.15 | 4 | 79.7 | 94.3 | 1.18 | 258.2 | 293.9 | 1.14 | 30.6/94.6 | yes |
| n 1x0.42/0.25; p 1x0.55/0.15 | 4 | 67.9 | 85.7 | 1.26 | 196.2 | 241.4 | 1.23 | 34.3/106.4 | no |
| n 1x0.42/0.25; p 2x0.42/0.15 | 6 | 62.4 | 74.7 | 1.20 | 177.0 | 208.4 | 1.18 | 38.6/118.7 | yes |
| n 1x0.42/0.35; p 1x0.42/0.15 | 4 | 83.6 | 94.7 | 1.13 | 265.4 | 282.4 | 1.06 | 23.1/60.8 | yes |

Traded: the series nfets at L 0.25 carry more than at 0.15 at 0.5 V, so the
stack needs no second finger; the longer gate adds input capacitance, which
the FO4 figures include. L 0.35 balances better (1.13) at the same worst tt
delay (94.7 ns) and is faster at ss (282.4 against 293.9 ns) but has the
larger gate; it lost only on the tie-break (0.4 ns at tt). A 6-finger cell
(second pfet finger each) has a 21 % lower worst tt delay (74.7 ns) for two
more poly columns.

## ag_xor2_1

Chosen: 10 fingers (one per device). Nets: `inor` = nor2 output, `pn` =
between the nor2 series pfets, `pa` = a21oi pull-up middle, `nx` = between
the a21oi series nfets. The nor2 pull-up is VPWR -B- pn -A- inor, the order
of the committed schematic and of the layout (the bench uses the same).

| device | type | W (um) | L (um) | fingers | D G S B |
|---|---|---|---|---|---|
| MP0 | pfet_01v8 | 0.42 | 0.15 | 1 | pn B VPWR VPB |
| MP1 | pfet_01v8 | 0.42 | 0.15 | 1 | inor A pn VPB |
| MN0 | nfet_01v8_lvt | 0.42 | 0.15 | 1 | inor A VGND VNB |
| MN1 | nfet_01v8_lvt | 0.42 | 0.15 | 1 | inor B VGND VNB |
| MP2 | pfet_01v8 | 0.67 | 0.15 | 1 | pa A VPWR VPB |
| MP3 | pfet_01v8 | 0.67 | 0.15 | 1 | pa B VPWR VPB |
| MP4 | pfet_01v8 | 0.67 | 0.15 | 1 | X inor pa VPB |
| MN2 | nfet_01v8_lvt | 0.42 | 0.15 | 1 | X A nx VNB |
| MN3 | nfet_01v8_lvt | 0.42 | 0.15 | 1 | nx B VGND VNB |
| MN4 | nfet_01v8_lvt | 0.42 | 0.15 | 1 | X inor VGND VNB |

| corner | worst rise ns | worst fall ns | ratio |
|---|---|---|---|
| tt | 279.0 | 272.3 | 1.02 |
| ss | 960.6 | 1181.2 | 1.23 |

Worst arcs: rise from A with B = 0 at tt (B with A = 1 at ss), fall from B
with A = 1 at both corners.

Chosen sizing simulated alone:

| candidate | fingers | tt rise ns | tt fall ns | tt ratio | ss rise ns | ss fall ns | ss ratio | min in slew tt/ss ns | passes |
|---|---|---|---|---|---|---|---|---|---|
| n L 0.15/0.15; p nor 1x0.42, p oi 1x0.67 | 10 | 279.0 | 272.3 | 1.02 | 960.6 | 1181.2 | 1.23 | 89.6/514.5 | yes |

| arc | tt rise ns | tt fall ns | ss rise ns | ss fall ns |
|---|---|---|---|---|
| A, B=0 | 279.0 | 188.0 | 795.1 | 862.8 |
| A, B=1 | 235.2 | 243.4 | 955.0 | 1079.2 |
| B, A=0 | 276.4 | 211.6 | 803.2 | 941.9 |
| B, A=1 | 246.2 | 272.3 | 960.6 | 1181.2 |

tt: DUT input slew (10-90 %) 89.6 to 230.8 ns, max step 2.5 ns; settled output: high >= 499.9 mV, low <= 0.10 mV

ss: DUT input slew (10-90 %) 514.5 to 1343.9 ns, max step 10 ns; settled output: high >= 500.0 mV, low <= 0.20 mV

Candidates tried (sweep):

| candidate | fingers | tt rise ns | tt fall ns | tt ratio | ss rise ns | ss fall ns | ss ratio | min in slew tt/ss ns | passes |
|---|---|---|---|---|---|---|---|---|---|
| n L 0.15/0.15; p nor 1x0.42, p oi 1x0.42 | 10 | 351.8 | 291.3 | 1.21 | 1206.8 | 1255.1 | 1.04 | 77.6/446.5 | yes |
| n L 0.15/0.15; p nor 1x0.67, p oi 1x0.67 | 10 | 309.1 | 297.3 | 1.04 | 1062.8 | 1293.1 | 1.22 | 96.3/576.7 | yes |
| n L 0.15/0.15; p nor 1x0.42, p oi 1x0.67 | 10 | 279.0 | 272.3 | 1.02 | 960.6 | 1181.2 | 1.23 | 89.6/514.5 | yes |
| n L 0.20/0.15; p nor 1x0.67, p oi 1x0.67 | 10 | 295.9 | 305.4 | 1.03 | 1082.2 | 1328.6 | 1.23 | 98.4/593.1 | yes |
| n L 0.15/0.20; p nor 1x0.67, p oi 1x0.67 | 10 | 318.0 | 235.8 | 1.35 | 926.6 | 703.8 | 1.32 | 57.4/213.6 | no |
| n L 0.15/0.15; p nor 2x0.67, p oi 1x0.67 | 12 | 382.3 | 356.2 | 1.07 | 1294.8 | 1548.8 | 1.20 | 118.4/712.0 | yes |

Traded: every 10-finger candidate except the one with long a21oi nfets
passes; the chosen one is the fastest of those at tt and at ss. Its nor2
pfets stay at 0.42 um: with 0.67 um the worst tt delay grows from 279.0 to
309.1 ns, probably because `inor` drives only two gates inside the cell
while the wider pfets add to the load on A and B, which the FO4 bench
counts. Longer a21oi nfets (L 0.20) speed the fall
but unbalance the cell (1.35); two fingers on the nor2 pfets make it slower
overall (382.3 ns worst at tt).

## What was not run

- No layout, no extraction: no wiring or extracted capacitance, so the
  ratios (inv 1.21, nand2 1.18 at tt) may move once the cells are drawn;
  the figures must be rerun on the extracted netlists.
- Corners: only tt and ss at 25 C. No ff, sf, fs, no other temperature, no
  supply other than 0.5 V, no Monte Carlo or mismatch.
- No leakage, switching energy, input capacitance, noise margin or
  Liberty-style characterisation (slew and load tables); the FO4
  self-loaded bench is the only load and slope.
- No comparison with the kit's own inv_1, nand2_1 or xor2_1.
- Not tried: pfet L other than 0.15 and 0.18 (0.18 in the inverter only),
  nfet L above 0.25 in the inverter, more than one nfet finger, different L
  for the two nand2 nfets, xor2 nfet L other than 0.15 and 0.20.
