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
ABC gets a delay target of 981.2 ns (`abc -D 981200`): the ledger's 1800 ns, less the flop allowance in
the table under "Conditions". The netlist has 48 `ag_inv_1`, 68 `ag_nand2_1` and 3 `ag_xor2_1`: 119 cells,
1223.7 um² by Yosys's `stat -liberty`.

## Running it

    make block            # tclsh block/acc8/run.tcl -build build/block/acc8

| step | tool | it stops on |
|---|---|---|
| map | `yosys -c block/acc8/synth.tcl` | a missing Liberty or a missing cell of the three; a Yosys warning, or an ABC warning other than its two notes (no flops, no buffer); a cell other than the three (`select -assert-none` in the script, and the netlist reader after it) |
| simulate | `iverilog -gspecify`, `block/acc8/bench.v` | any vector on which the netlist and the RTL differ, X included; a count of vectors other than 12 corners plus 4096 random ones (seed 1); a line the bench does not print |
| time, ss and tt | `sta block/acc8/sta.tcl` | an OpenSTA error or warning; a report without a path, a section or a readable line; a worst path that does not end at the latest output |
| hand check | `block/acc8/timing.tcl` | a stage whose delay, load or output slew the Liberty does not give (under "Hand check") |

It took 1.3 s (1.1 CPU-seconds) at 8e10cc7. It writes the netlist, the logs and `timing.md` (the stage tables) into
`build/block/acc8/`. A path that misses the period is a result, not a failure: `make block` then still exits 0.

## Conditions

| item | ss | tt |
|---|---|---|
| Liberty | `lib/ag_ss_025C_0v50.lib` | `lib/ag_tt_025C_0v50.lib` |
| wires | none: no parasitics are read, so each net is its pins' capacitance | same |
| input edge, 20-80 % | 125.5 ns rising, 61.1 ns falling | 46.2 ns, 23.9 ns |
| output load | 10.67 fF | 11.09 fF |
| launch: clock edge + CLK-to-Q | 241.2 + 171.9 = 413.1 ns | 103.7 + 72.5 = 176.2 ns |
| capture: setup + skew | 352.6 + 53.1 = 405.7 ns | 147.3 + 23.5 = 170.8 ns |
| period | 2000 ns, the corner's `period_ns` in the locked specification | 2000 ns |

The input edge stands in for a flop's Q: it is `ag_inv_1`'s output transition at its FO4 point (the tables'
third slew and four of its own inputs). It stays the same whatever load the input net carries. The output load
stands in for a flop's D: four `ag_inv_1` inputs. The launch and capture figures are the flop rows of
structure (b) in *Sizing study: ag_inv_1, ag_nand2_1, ag_xor2_1 at 0.5 V*, section "Timing ledger at ss".
That structure's flop (`ag_dfxtp_1`) has Q alone, as this netlist reads it. OpenSTA takes the launch as the
inputs' external delay and the capture as the outputs' external delay, against a virtual clock at the period.

## Worst path at ss

Run: `make block` at 25a83e4, on the committed Liberty whose pins state their delay-equivalent capacitance
("Characterisation at 0.5 V", section "Conventions").

The worst path runs from `in[3]` to `acc_next[5]` through 14 stages and no `ag_xor2_1`. Delay is OpenSTA's;
"Liberty" is the hand check's interpolation at the same slew and load.

| stage | cell | arc | load fF | input slew ns | delay ns | Liberty ns | at ns |
|---|---|---|---|---|---|---|---|
| launch (ledger) | | | | | 413.1 | | 413.1 |
| _118_ | ag_inv_1 | A fall, Y rise | 3.1 | 61.1 | 87.3 | 87.3 | 500.4 |
| _119_ | ag_nand2_1 | A rise, Y fall | 3.4 | 52.2 | 71.1 | 71.1 | 571.5 |
| _120_ | ag_nand2_1 | B fall, Y rise | 11.9 | 40.1 | 165.3 | 165.3 | 736.8 |
| _134_ | ag_nand2_1 | A rise, Y fall | 3.4 | 166.3 | 149.5 | 149.5 | 886.3 |
| _136_ | ag_nand2_1 | A fall, Y rise | 2.7 | 55.7 | 96.2 | 96.2 | 982.5 |
| _137_ | ag_inv_1 | A rise, Y fall | 3.4 | 69.0 | 84.0 | 84.0 | 1066.5 |
| _138_ | ag_nand2_1 | B fall, Y rise | 8.8 | 31.1 | 135.0 | 135.0 | 1201.5 |
| _166_ | ag_nand2_1 | A rise, Y fall | 6.7 | 134.0 | 146.1 | 146.1 | 1347.6 |
| _167_ | ag_nand2_1 | A fall, Y rise | 5.7 | 61.9 | 124.4 | 124.4 | 1471.9 |
| _168_ | ag_nand2_1 | A rise, Y fall | 3.4 | 102.2 | 108.4 | 108.4 | 1580.3 |
| _169_ | ag_nand2_1 | A fall, Y rise | 2.7 | 44.6 | 87.5 | 87.5 | 1667.9 |
| _170_ | ag_inv_1 | A rise, Y fall | 3.4 | 86.2 | 98.2 | 98.2 | 1766.1 |
| _174_ | ag_nand2_1 | A fall, Y rise | 2.7 | 35.8 | 80.7 | 80.7 | 1846.8 |
| _175_ | ag_inv_1 | A rise, Y fall | 10.7 | 69.0 | 110.2 | 110.2 | 1957.0 |
| capture (ledger) | | | | | 405.7 | | 2362.7 |

The latest arrival at each output, less the launch, from the same run:

| output | from | adder ns |
|---|---|---|
| `acc_next[0]` | `clr` | 771.8 |
| `acc_next[1]` | `acc[1]` | 861.1 |
| `acc_next[2]` | `acc[0]` | 959.2 |
| `acc_next[3]` | `acc[0]` | 1289.1 |
| `acc_next[4]` | `in[3]` | 1324.7 |
| `acc_next[5]` | `in[3]` | 1543.9 |
| `acc_next[6]` | `in[3]` | 1542.5 |
| `acc_next[7]` | `acc[0]` | 1467.8 |

With the pins stated as charge over swing (`make block` at 8e10cc7) the same flow gave 120 cells and a worst
path of 1686.3 ns from `acc[1]`, 13 stages; the smaller pin capacitances take 142.4 ns off it.

## Against the period and the ledger

At ss the sum misses the 2000 ns period by 362.7 ns with no wires at all, and the ledger's 1800 ns (which
leaves 10 % for extraction) by 562.7 ns: the adder would have to lose 23 % of its delay to meet the period.
At tt the sum is 933.8 ns. Beside it, the projection of the sizing study (section "Timing ledger at ss":
schematic level, 1 fF of routed wire a net):

| structure | sum at ss ns | adder stages at ss | sum at tt ns |
|---|---|---|---|
| this netlist: three cells, Liberty, no wires | 2362.7 | 14, 1543.9 ns | 933.8 |
| (a) ripple carry of a21oi and inverter pairs | 3457.2 | not listed stage by stage | 1516.4 |
| (b) Kogge-Stone carry, sum xor2, then nor2 with clr | 1916.7 | 6, 1097.7 ns | 810.9 |
| (c) dual-rail Kogge-Stone carry, sum and clr in one a22oi | 1796.3 | 5, 782.4 ns | 759.5 |

The netlist lands between the ripple (a) and the prefix structures. Its stages are not what makes it slow:
they average 110.3 ns, against 183.0 ns for (b)'s and 156.5 ns for (c)'s, which carry 1 fF of wire each.
Depth is what it lacks. With nand2 and inverter alone, each carry step g + p·c takes two nand2 stages and
often an inverter, where an a21oi or o21ai takes one; and the xor2 is slow enough at ss that ABC builds most
sums from nand2 (3 xor2 in the whole netlist). The levers are the ones the ledger names: `ag_nor2_1`, `ag_a21oi_1`, `ag_o21ai_1`,
`ag_a22oi_1` and the flop with Q and Q_N. Each is a row of the pending list until it is drawn.

## At tt

The tt path is the same one, from `in[3]` to `acc_next[5]`, and the adder takes 586.8 ns. Its stage table
is in `build/block/acc8/timing.md` after a run.

## How the mapping was chosen

Each row is the same flow with a scratch copy of `synth.tcl` in which only the carry or the ABC script
differs. It ran on the sources of 8e10cc7, before the pins stated their delay-equivalent capacitance, timed by
`run.tcl`'s own steps, and each netlist matched the RTL on 1024 random vectors and the corners; the chosen
flow now gives 119 cells and 1543.9 ns (above).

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
