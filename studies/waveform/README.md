# Input waveform study

The characteriser drives every input with a straight ramp from rail to rail lasting the 20%-80% transition
over 0.6. This study asks whether a real edge, the one an `ag_inv_1` output makes, gives the cells other
delays, and whether a piecewise-linear shape fitted to such edges, as `[models] waveform` takes it, does better
than the ramp.

## The bench

For each cell you get its slowest arc: the timing group with the greatest mean of rise and fall delay in the
committed Liberty, at the table's third slew and the load 0.0124 pF. That is pin A of `ag_inv_1`, pin B of
`ag_nand2_1` and pin B of `ag_xor2_1` when A is high. The side inputs are held, the output carries 0.0124 pF,
and the netlists are the extracted ones in `build/extracted/`.

| drive | what reaches the cell's pin |
|---|---|
| real | a ramp into a shaping `ag_inv_1` with a fanout-4 load, into the driving `ag_inv_1`, whose load is the cell's pin and a trim capacitor |
| ramp | a straight ramp with the real edge's 20%-80% transition, each direction its own |
| shape | the shape fitted to all real edges, scaled to the real edge's transition |
| split | a shape fitted to the rising real edges on rising inputs, one fitted to the falling on falling inputs |

The trim capacitor is set so that the mean of the driving edge's rise and fall transitions is the table's third
slew: two runs at 0 and 10 fF, then one at the interpolated value. An `ag_inv_1` rises about twice as slowly as
it falls, so the two directions can't both sit on that slew. Delays are taken from 50% of the pin to 50% of the
output.

A shape is normalised as `[models] waveform` reads it: time from the edge's 0% point in units of its 20%-80%
transition, against share of the swing. A real edge reaches its rails only asymptotically, so its 1% and 99%
crossings stand for 0 and 1. The points are at 0, 10, 20, 50, 80, 90 and 100% of the swing, each the mean of the
edges' times there. Shapes are fitted at the first corner and used at every corner.

## Running it

Build and extract the cells first, then run the study from the repository root:

    make cells extract
    tclsh studies/waveform/waveform.tcl               # ss_025C_0v50, then tt_025C_0v50
    tclsh studies/waveform/waveform.tcl ss_025C_0v50  # one corner

The script prints each ngspice session with its CPU seconds and time points, the trim and transitions, the
fitted shapes, the tables below and, last, the total CPU. It works in `build/waveform/CORNER/{trim,edge,drive}/`
and runs three ngspice sessions a corner, one thread each. Every count is fixed: two trim runs, a step of the
target slew over 50, a window of 16 FO4 delays after each edge.

It stops with an error when:

- a measurement fails or a line of its output can't be parsed;
- an input or output has not settled within 5% of the rail that the arc's sense calls for by the end of its window;
- a driven edge's 20%-80% transition is more than 1% off the one it was given;
- the ramp at the table's own slew gives a delay more than 5% off the committed Liberty's at that grid point.

The last check compares this bench with the characteriser. It also prints the ramp's delays at the real edges'
transitions beside the Liberty's, interpolated between slews. In the run below, both comparisons agree within
0.3 ns.

## Results

Printed by `tclsh studies/waveform/waveform.tcl` at commit 05f9e08 with this study added: 86.1 s of ngspice CPU
for both corners, most of it spent loading the models in each session. Errors are against the real edge.

| corner | cell | edge | transition ns | real ns | ramp ns | shape ns | ramp error % | shape error % | split error % |
|---|---|---|---|---|---|---|---|---|---|
| ss_025C_0v50 | ag_inv_1 | A rise, Y fall | 133.4 | 164.7 | 141.5 | 158.5 | -14.1 | -3.8 | +3.4 |
| ss_025C_0v50 | ag_inv_1 | A fall, Y rise | 70.8 | 149.3 | 148.1 | 154.2 | -0.8 | +3.3 | -0.2 |
| ss_025C_0v50 | ag_nand2_1 | B rise, Y fall | 133.4 | 175.3 | 153.9 | 167.0 | -12.2 | -4.8 | +1.2 |
| ss_025C_0v50 | ag_nand2_1 | B fall, Y rise | 70.4 | 180.6 | 179.4 | 185.6 | -0.7 | +2.7 | -0.1 |
| ss_025C_0v50 | ag_xor2_1 | B rise, X fall | 133.4 | 455.1 | 435.9 | 447.6 | -4.2 | -1.7 | +0.5 |
| ss_025C_0v50 | ag_xor2_1 | B fall, X rise | 70.0 | 505.3 | 504.0 | 509.9 | -0.3 | +0.9 | -0.1 |
| tt_025C_0v50 | ag_inv_1 | A rise, Y fall | 49.4 | 62.7 | 53.4 | 59.4 | -14.9 | -5.3 | +1.6 |
| tt_025C_0v50 | ag_inv_1 | A fall, Y rise | 27.9 | 54.1 | 53.2 | 55.7 | -1.6 | +3.0 | -0.8 |
| tt_025C_0v50 | ag_nand2_1 | B rise, Y fall | 49.3 | 66.2 | 57.8 | 62.3 | -12.7 | -5.9 | -0.3 |
| tt_025C_0v50 | ag_nand2_1 | B fall, Y rise | 27.8 | 67.5 | 66.7 | 69.1 | -1.2 | +2.4 | -0.6 |
| tt_025C_0v50 | ag_xor2_1 | B rise, X fall | 49.3 | 181.6 | 173.8 | 178.0 | -4.3 | -2.0 | -0.0 |
| tt_025C_0v50 | ag_xor2_1 | B fall, X rise | 27.6 | 187.5 | 186.6 | 189.0 | -0.5 | +0.8 | -0.3 |

| error against the real edge | ramp | shape | split |
|---|---|---|---|
| mean, ss_025C_0v50 | 5.4% | 2.9% | 0.9% |
| worst, ss_025C_0v50 | 14.1% | 4.8% | 3.4% |
| mean, tt_025C_0v50 | 5.9% | 3.2% | 0.6% |
| worst, tt_025C_0v50 | 14.9% | 5.9% | 1.6% |

The shapes fitted at ss_025C_0v50, in the form `[models] waveform` takes:

| shape | points |
|---|---|
| both directions | `[[0.000, 0], [0.324, 0.1], [0.558, 0.2], [1.053, 0.5], [1.558, 0.8], [1.760, 0.9], [2.149, 1]]` |
| rising edges | `[[0.000, 0], [0.175, 0.1], [0.329, 0.2], [0.784, 0.5], [1.329, 0.8], [1.556, 0.9], [2.013, 1]]` |
| falling edges | `[[0.000, 0], [0.472, 0.1], [0.787, 0.2], [1.322, 0.5], [1.787, 0.8], [1.963, 0.9], [2.286, 1]]` |

The shapes that the tt_025C_0v50 edges give lie within 0.04 transitions of these at every point. Each cell's edges
lie within 0.02 transitions of their direction's shape.

## Reading

The ramp is too fast on rising inputs. The rising `ag_inv_1` edge takes 0.68 transitions to climb from 80% to
99%, where a ramp takes 0.32, and the `ag_inv_1` and `ag_nand2_1` outputs cross 50% about when the input reaches
99%, so the whole tail counts. `ag_xor2_1`, about three times slower, feels it less. The falling edge starts and
ends more slowly than a ramp too, but it is over well before the outputs cross 50%, and on falling inputs the ramp
gives the real delays closely.

One fitted shape fits the cells better than the ramp. It halves the mean error and cuts the worst to about a third.
The cost is on falling inputs, where it makes the delays a little long and the ramp is closer. The rising and
falling edges have different shapes, and a shape for each direction (the split column) does best of all.
`[models] waveform` takes one shape. Where a shape goes into the Liberty header, the single fitted shape is the
one this study supports.

The study covers one driver (`ag_inv_1`), one slew and one load. Edges from `ag_nand2_1` or `ag_xor2_1`
outputs, or at the table's other slews, are not measured.
