# Adder timing at ss: the accumulator's first synthesis

This report gives you the first static timing of the accumulator's adder: the RTL, its netlist of `ag_inv_1`,
`ag_nand2_1` and `ag_xor2_1`, and its worst path at ss from the committed Liberty. The path is set beside the
2000 ns period and beside the planning figures of the sizing study. With those three cells alone the adder
does not meet the period at ss.

## The design

The accumulator is `acc <= clr ? 0 : acc + in`, 8 bits (`block/acc8/acc8.v`). No flops exist yet, so the
registers stay ports. The module under timing is `acc8_adder`, the next-state logic between them. The
register-level module `acc8` around it is kept for the day the flops exist; nothing maps it yet.

| port of `acc8_adder` | direction | what |
|---|---|---|
| `in[7:0]` | input | the registered addend |
| `clr` | input | the registered clear |
| `acc[7:0]` | input | the accumulator's state |
| `acc_next[7:0]` | output | the next state, into the accumulator flops' D |

Yosys maps it from the committed ss Liberty to the three cells. Its `$lcu` carry is Yosys's Kogge-Stone choice.
ABC gets a delay target of 981.4 ns (`abc -D 981400`): the ledger's 1800 ns, less the flop allowance in
the table under "Conditions". The netlist has 48 `ag_inv_1`, 69 `ag_nand2_1` and 3 `ag_xor2_1`: 120 cells,
1234.9 um² by Yosys's `stat -liberty`.

## Running it

    make block            # tclsh block/acc8/run.tcl -build build/block/acc8

| step | tool | it stops on |
|---|---|---|
| map | `yosys -c block/acc8/synth.tcl` | a missing Liberty or a missing cell of the three; a Yosys warning, or an ABC warning other than its two notes (no flops, no buffer); a cell other than the three (`select -assert-none` in the script, and the netlist reader after it) |
| simulate | `iverilog -gspecify`, `block/acc8/bench.v` | any vector on which the netlist and the RTL differ, X included; a count of vectors other than 12 corners plus 4096 random ones (seed 1); a line the bench does not print |
| time, ss and tt | `sta block/acc8/sta.tcl` | an OpenSTA error or warning; a report without a path, a section or a readable line; a worst path that does not end at the latest output |
| hand check | `block/acc8/timing.tcl` | a stage whose delay, load or output slew the Liberty does not give (under "Hand check") |

It took 1.3 s (1.1 CPU-seconds) on the sources of 8e10cc7. It writes the netlist, the logs and `timing.md` (the stage tables) into
`build/block/acc8/`. A path that misses the period is a result, not a failure: `make block` then still exits 0.

## Conditions

| item | ss | tt |
|---|---|---|
| Liberty | `lib/ag_ss_025C_0v50.lib` | `lib/ag_tt_025C_0v50.lib` |
| wires | none: no parasitics are read, so each net is its pins' capacitance | same |
| input edge, 20-80 % | 140.4 ns rising, 66.2 ns falling | 51.4 ns, 26.1 ns |
| output load | 12.41 fF | 12.81 fF |
| launch: clock edge + CLK-to-Q | 241.3 + 172.3 = 413.6 ns | 103.7 + 72.8 = 176.5 ns |
| capture: setup + skew | 352.4 + 52.6 = 405.0 ns | 151.6 + 23.0 = 174.6 ns |
| period | 2000 ns, the corner's `period_ns` in the locked specification | 2000 ns |

The input edge stands in for a flop's Q: it is `ag_inv_1`'s output transition at its FO4 point (the tables'
third slew and four of its own inputs). It stays the same whatever load the input net carries. The output load
stands in for a flop's D: four `ag_inv_1` inputs. The launch and capture figures are the flop rows of
structure (b) in *Sizing study: ag_inv_1, ag_nand2_1, ag_xor2_1 at 0.5 V*, section "Timing ledger at ss".
That structure's flop (`ag_dfxtp_1`) has Q alone, as this netlist reads it. OpenSTA takes the launch as the
inputs' external delay and the capture as the outputs' external delay, against a virtual clock at the period.

## Worst path at ss

Run: `make block` on the sources of 8e10cc7; the Liberty is the committed one.

The worst path runs from `acc[1]` to `acc_next[5]` through 13 stages and no `ag_xor2_1`. Delay is OpenSTA's;
"Liberty" is the hand check's interpolation at the same slew and load.

| stage | cell | arc | load fF | input slew ns | delay ns | Liberty ns | at ns |
|---|---|---|---|---|---|---|---|
| launch (ledger) | | | | | 413.6 | | 413.6 |
| _128_ | ag_inv_1 | A rise, Y fall | 3.6 | 140.4 | 140.3 | 140.3 | 553.9 |
| _129_ | ag_nand2_1 | B fall, Y rise | 11.2 | 49.7 | 167.7 | 167.7 | 721.6 |
| _130_ | ag_nand2_1 | B rise, Y fall | 6.7 | 159.1 | 180.5 | 180.5 | 902.1 |
| _131_ | ag_inv_1 | A fall, Y rise | 7.4 | 59.0 | 117.4 | 117.5 | 1019.5 |
| _132_ | ag_nand2_1 | B rise, Y fall | 3.7 | 91.0 | 114.7 | 114.7 | 1134.2 |
| _140_ | ag_nand2_1 | A fall, Y rise | 10.6 | 36.3 | 140.7 | 140.8 | 1274.9 |
| _168_ | ag_nand2_1 | A rise, Y fall | 7.5 | 152.7 | 162.5 | 162.5 | 1437.4 |
| _169_ | ag_nand2_1 | A fall, Y rise | 6.8 | 68.5 | 138.0 | 137.9 | 1575.4 |
| _170_ | ag_nand2_1 | A rise, Y fall | 3.7 | 113.9 | 117.7 | 117.7 | 1693.1 |
| _171_ | ag_nand2_1 | A fall, Y rise | 3.1 | 49.4 | 94.5 | 94.6 | 1787.7 |
| _172_ | ag_inv_1 | A rise, Y fall | 3.7 | 92.8 | 105.4 | 105.5 | 1893.1 |
| _176_ | ag_nand2_1 | A fall, Y rise | 3.1 | 38.7 | 86.2 | 86.2 | 1979.3 |
| _177_ | ag_inv_1 | A rise, Y fall | 12.4 | 73.6 | 120.6 | 120.5 | 2099.9 |
| capture (ledger) | | | | | 405.0 | | 2504.9 |

The latest arrival at each output, less the launch, from the same run:

| output | from | adder ns |
|---|---|---|
| `acc_next[0]` | `clr` | 886.0 |
| `acc_next[1]` | `acc[1]` | 955.8 |
| `acc_next[2]` | `acc[0]` | 1061.4 |
| `acc_next[3]` | `acc[0]` | 1428.4 |
| `acc_next[4]` | `acc[0]` | 1454.5 |
| `acc_next[5]` | `acc[1]` | 1686.3 |
| `acc_next[6]` | `acc[1]` | 1683.9 |
| `acc_next[7]` | `acc[0]` | 1618.5 |

## Against the period and the ledger

At ss the sum misses the 2000 ns period by 504.9 ns with no wires at all, and the ledger's 1800 ns (which
leaves 10 % for extraction) by 704.9 ns: the adder would have to lose 30 % of its delay to meet the period.
At tt the sum is 988.3 ns. Beside it, the projection of the sizing study (section "Timing ledger at ss":
schematic level, 1 fF of routed wire a net):

| structure | sum at ss ns | adder stages at ss | sum at tt ns |
|---|---|---|---|
| this netlist: three cells, Liberty, no wires | 2504.9 | 13, 1686.3 ns | 988.3 |
| (a) ripple carry of a21oi and inverter pairs | 3463.7 | not listed stage by stage | 1519.2 |
| (b) Kogge-Stone carry, sum xor2, then nor2 with clr | 1916.3 | 6, 1097.8 ns | 815.9 |
| (c) dual-rail Kogge-Stone carry, sum and clr in one a22oi | 1797.6 | 5, 784.2 ns | 760.0 |

The netlist lands between the ripple (a) and the prefix structures. Its stages are not what makes it slow:
they average 129.7 ns, against 183.0 ns for (b)'s and 156.8 ns for (c)'s, which carry 1 fF of wire each.
Depth is what it lacks. With nand2 and inverter alone, each carry step g + p·c takes two nand2 stages and
often an inverter, where an a21oi or o21ai takes one; and the xor2 is slow enough at ss that ABC builds most
sums from nand2 (3 xor2 in the whole netlist). The levers are the ones the ledger names: `ag_nor2_1`, `ag_a21oi_1`, `ag_o21ai_1`,
`ag_a22oi_1` and the flop with Q and Q_N. Each is a row of the pending list until it is drawn.

## At tt

The tt path is the same one, from `acc[1]` to `acc_next[5]`, and the adder takes 637.2 ns. Its stage table
is in `build/block/acc8/timing.md` after a run.

## How the mapping was chosen

Each row is the same flow with a scratch copy of `synth.tcl` in which only the carry or the ABC script
differs. It ran on the sources of 8e10cc7, timed by `run.tcl`'s own steps, and each netlist
matched the RTL on 1024 random vectors and the corners.

| carry | ABC script | cells | adder at ss ns | at tt ns |
|---|---|---|---|---|
| ripple (Yosys's own) | `strash; dch; map; topo` | 84 | 2585.1 | 987.9 |
| Kogge-Stone | `strash; dch; map; topo` | 84 | 2594.5 | 975.6 |
| ripple | `strash; &sopb; dch -f; map -D; topo` | 123 | 1731.6 | 656.5 |
| Kogge-Stone (`make block`) | `strash; &sopb; dch -f; map -D; topo` | 120 | 1686.3 | 637.2 |

ABC's restructuring (`strash`, `dch`) undoes most of the carry structure that goes in; SOP balancing for
depth (`&sopb`) is what cuts the path. ABC's default Liberty script (`&nf`) aborts on a library with no buffer cell, so
`synth.tcl` passes its own script until `ag_buf_2` exists.

## Hand check

`timing.tcl` reads OpenSTA's worst path and holds it to the Liberty tables at both corners on every run:

- Each stage's load is its net's input pins, summed from the netlist (`rise_capacitance` or
  `fall_capacitance` by the net's edge), plus the output load on an output. It must match the reported
  load within 0.05 fF.
- Each stage's delay is the `cell_rise` or `cell_fall` table of the arc that the two edges name, read by
  bilinear interpolation at the reported input slew and that load. It must agree within 0.5 % plus 0.1 ns.
- Each output slew must be at least the arc's transition table. OpenSTA keeps the worst slew over all of a
  pin's arcs, so the path's own arc can give a faster edge than the one reported.
- No net has a wire delay, and the launch plus the stages sum to the arrival within the report's rounding.

At ss the 13 stages agree within 0.1 ns, the report's last digit. A doubled delay, a swapped edge or a halved
load in a copy of the report each fail the check (`tests/block.test`).

## What was not run

- No wires, no placement and no extraction. The probe's 1 fF a net is not in this figure, so the routed
  path will be slower.
- No flop: the launch and capture are the probe's schematic figures for a flop not yet drawn, not a Liberty's.
  The input edge does not grow with the input net's load, although the worst path's start `acc[1]` carries
  6.8 fF.
- No comparison of this netlist with ngspice. How far OpenSTA and the tables stand from a simulated chain is
  the chain bench's question (the pending list's `chain_delta` row).
- No min-path or hold timing, no ff corner, and no area or energy beside the kit's cells.
- The functional check simulates the models' fixed `specify` delays and compares settled values only.
