# Input waveform study

The characteriser drives every input with one shape: the edge that an `ag_inv_1` makes in a chain of gates. This
study fits that shape and is the evidence for it. It drives each cell's slowest input with such a real chain edge
and compares the delay with three stand-ins of the same 20%-80% transition: a straight ramp, the shape fitted
earlier to an `ag_inv_1` loaded by a linear trim capacitor, and the shape fitted to the chain edges. The last is
the study's output, `char/waveform.txt`, which the characteriser reads and `[models] waveform` in `signoff/ag.toml`
repeats.

## The bench

For each cell you get its slowest arc: the timing group with the greatest mean of rise and fall delay in the
committed Liberty, at the table's third slew and the load 0.0124 pF. That is pin A of `ag_inv_1`, pin B of
`ag_nand2_1` and pin B of `ag_xor2_1` when A is high. The side inputs are held and the netlists are the extracted
ones in `build/extracted/`. Each cell is run twice, with one of these output loads:

| load | what the cell's output drives |
|---|---|
| 12.4 fF | a linear capacitor, the table's load |
| 4 ag_inv_1 | the inputs of four `ag_inv_1`, whose outputs are open |

Each bench is driven four ways, all with the real edge's 20%-80% transition, each direction its own:

| drive | what reaches the cell's pin |
|---|---|
| real | a ramp into a shaping `ag_inv_1` with a fanout-4 load, into the driving `ag_inv_1`, whose load is the cell's pin and three or four `ag_inv_1` inputs |
| ramp | a straight ramp |
| trim shape | `[[0, 0], [0.324, 0.1], [0.558, 0.2], [1.053, 0.5], [1.558, 0.8], [1.760, 0.9], [2.149, 1]]`, fitted by this study at commit 05f9e08 to edges of the driving `ag_inv_1` loaded by the cell's pin and a linear trim capacitor |
| chain shape | the shape fitted to this run's real edges at the first corner |

The driving inverter's load is all gates, as in a real block. Both counts of extra inputs run side by side in one
transient, and the bench takes the count whose mean of rise and fall transition lies nearer the table's third
slew. Since the edge slows with every load, two counts that bracket the slew hold the nearest one. In the run
below every bench took three, so the driving `ag_inv_1` sees about a fanout of 4. An `ag_inv_1` rises about
twice as slowly as it falls, so the two directions can't both sit on that slew. Delays are taken from 50% of the
pin to 50% of the output.

A shape is normalised as `[models] waveform` reads it: time from the edge's 0% point in units of its 20%-80%
transition, against share of the swing. A real edge reaches its rails only asymptotically, so its 1% and 99%
crossings stand for 0 and 1. The points are at 0, 10, 20, 50, 80, 90 and 100% of the swing. The chain shape is
the mean, at each point, of the rising and falling edges into the three 12.4 fF benches.

## Running it

Build and extract the cells first, then run the study from the repository root:

    make cells extract
    tclsh studies/waveform/waveform.tcl               # ss_025C_0v50, then tt_025C_0v50 (make waveform)
    tclsh studies/waveform/waveform.tcl ss_025C_0v50  # one corner

The script prints each ngspice session with its CPU seconds and time points, each bench's edge transitions and the
count it took, the shapes fitted at each corner, the tables below, the `[models] waveform` line and, last, the
total CPU. It works in `build/waveform/CORNER/{chain,drive}/` and runs two ngspice sessions a corner, one thread
each: the chain session holds twelve copies of the chain in one transient and costs most of the CPU; the drive
session runs one transient for each stand-in. Every count is fixed: two load counts, a step of the target slew
over 50, a window of 16 FO4 delays after each edge.

It stops with an error, and leaves `char/waveform.txt` as it was, when:

- a measurement fails or a line of its output can't be parsed;
- an input or output has not settled within 5% of the rail that the arc's sense calls for by the end of its window;
- the two load counts do not bracket the target slew;
- a driven edge's 20%-80% transition is more than 1% off the one it was given;
- the fitted shape does not run from (0, 0) to share 1 with time and share rising at every point;
- the file it writes does not read back, through the characteriser's reader, as the fitted shape.

The study compares the shapes with each other on the same benches; it does not re-simulate the Liberty's grid
points, which is signoff's `arcs` check. It also prints the Liberty's delay at each real edge's transition,
interpolated between slews, beside the real delay.

## Its output

Once every check has passed, the study writes the chain shape to `char/waveform.txt`: a header that names the
generator and the run (corner and commit), then one "time share" pair a line, time in 20%-80% transitions from the
edge's 1% point, rounded to 0.001. It writes the file beside its place and renames it over the old one only after
reading it back, so a failed run leaves the old file whole. It writes the file only when the run starts at
ss_025C_0v50, the corner the shape is fitted at; a run that starts at another corner says so and leaves it.

The file is generated: do not edit it. To change the characteriser's input edge:

1. `make waveform` writes `char/waveform.txt` and prints the line
   `for signoff/ag.toml [models]: waveform = [[...]]`.
2. Copy that `waveform = ...` line into `[models]` of `signoff/ag.toml`.
3. `make char update` characterises every cell with the new edge and copies the Liberty over `lib/`.

## Results

Printed by `tclsh studies/waveform/waveform.tcl` (both corners) at commit 01a3abb with this study's changes not yet
committed: 234.9 s of ngspice CPU, most of it in the two chain sessions. This run wrote `char/waveform.txt`. Errors
are against the real edge.

| corner | cell | load | edge | transition ns | real ns | ramp ns | trim shape ns | chain shape ns | ramp error % | trim shape error % | chain shape error % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_025C_0v50 | ag_inv_1 | 12.4 fF | A rise, Y fall | 123.2 | 176.7 | 134.4 | 150.1 | 169.0 | -23.9 | -15.1 | -4.4 |
| ss_025C_0v50 | ag_inv_1 | 12.4 fF | A fall, Y rise | 66.9 | 151.6 | 145.8 | 151.6 | 159.0 | -3.8 | +0.0 | +4.9 |
| ss_025C_0v50 | ag_inv_1 | 4 ag_inv_1 | A rise, Y fall | 123.2 | 171.3 | 129.4 | 145.1 | 163.9 | -24.4 | -15.3 | -4.3 |
| ss_025C_0v50 | ag_inv_1 | 4 ag_inv_1 | A fall, Y rise | 66.9 | 138.7 | 132.9 | 138.7 | 146.1 | -4.2 | +0.0 | +5.3 |
| ss_025C_0v50 | ag_nand2_1 | 12.4 fF | B rise, Y fall | 128.6 | 189.2 | 150.8 | 163.4 | 179.2 | -20.3 | -13.7 | -5.3 |
| ss_025C_0v50 | ag_nand2_1 | 12.4 fF | B fall, Y rise | 68.3 | 184.4 | 178.1 | 184.1 | 191.7 | -3.4 | -0.2 | +4.0 |
| ss_025C_0v50 | ag_nand2_1 | 4 ag_inv_1 | B rise, Y fall | 128.6 | 183.8 | 145.6 | 158.2 | 174.0 | -20.8 | -13.9 | -5.3 |
| ss_025C_0v50 | ag_nand2_1 | 4 ag_inv_1 | B fall, Y rise | 68.3 | 170.7 | 164.4 | 170.4 | 178.0 | -3.7 | -0.2 | +4.3 |
| ss_025C_0v50 | ag_xor2_1 | 12.4 fF | B rise, X fall | 134.3 | 471.9 | 436.5 | 448.3 | 463.4 | -7.5 | -5.0 | -1.8 |
| ss_025C_0v50 | ag_xor2_1 | 12.4 fF | B fall, X rise | 69.8 | 510.7 | 503.9 | 509.8 | 517.5 | -1.3 | -0.2 | +1.3 |
| ss_025C_0v50 | ag_xor2_1 | 4 ag_inv_1 | B rise, X fall | 134.3 | 464.6 | 429.2 | 440.9 | 456.0 | -7.6 | -5.1 | -1.8 |
| ss_025C_0v50 | ag_xor2_1 | 4 ag_inv_1 | B fall, X rise | 69.8 | 493.7 | 486.9 | 492.8 | 500.5 | -1.4 | -0.2 | +1.4 |
| tt_025C_0v50 | ag_inv_1 | 12.4 fF | A rise, Y fall | 44.8 | 66.5 | 50.2 | 55.7 | 62.4 | -24.4 | -16.2 | -6.1 |
| tt_025C_0v50 | ag_inv_1 | 12.4 fF | A fall, Y rise | 26.2 | 55.0 | 52.2 | 54.5 | 57.4 | -5.1 | -0.9 | +4.5 |
| tt_025C_0v50 | ag_inv_1 | 4 ag_inv_1 | A rise, Y fall | 44.8 | 64.7 | 48.6 | 54.1 | 60.8 | -24.9 | -16.4 | -6.1 |
| tt_025C_0v50 | ag_inv_1 | 4 ag_inv_1 | A fall, Y rise | 26.2 | 51.5 | 48.7 | 51.0 | 54.0 | -5.4 | -0.9 | +4.8 |
| tt_025C_0v50 | ag_nand2_1 | 12.4 fF | B rise, Y fall | 47.0 | 70.7 | 56.3 | 60.5 | 65.9 | -20.4 | -14.3 | -6.7 |
| tt_025C_0v50 | ag_nand2_1 | 12.4 fF | B fall, Y rise | 26.8 | 69.1 | 66.1 | 68.5 | 71.5 | -4.2 | -0.8 | +3.6 |
| tt_025C_0v50 | ag_nand2_1 | 4 ag_inv_1 | B rise, Y fall | 47.0 | 68.9 | 54.6 | 58.9 | 64.3 | -20.8 | -14.6 | -6.8 |
| tt_025C_0v50 | ag_nand2_1 | 4 ag_inv_1 | B fall, Y rise | 26.8 | 65.2 | 62.3 | 64.6 | 67.7 | -4.5 | -0.8 | +3.8 |
| tt_025C_0v50 | ag_xor2_1 | 12.4 fF | B rise, X fall | 48.9 | 187.2 | 173.5 | 177.7 | 183.0 | -7.3 | -5.1 | -2.3 |
| tt_025C_0v50 | ag_xor2_1 | 12.4 fF | B fall, X rise | 27.4 | 189.7 | 186.5 | 188.8 | 191.9 | -1.7 | -0.4 | +1.2 |
| tt_025C_0v50 | ag_xor2_1 | 4 ag_inv_1 | B rise, X fall | 48.9 | 184.5 | 170.9 | 175.0 | 180.3 | -7.4 | -5.2 | -2.3 |
| tt_025C_0v50 | ag_xor2_1 | 4 ag_inv_1 | B fall, X rise | 27.4 | 185.1 | 182.0 | 184.3 | 187.4 | -1.7 | -0.4 | +1.2 |

| corner | load | ramp mean | ramp worst | trim shape mean | trim shape worst | chain shape mean | chain shape worst |
|---|---|---|---|---|---|---|---|
| ss_025C_0v50 | 12.4 fF | 10.1% | 23.9% | 5.7% | 15.1% | 3.6% | 5.3% |
| ss_025C_0v50 | 4 ag_inv_1 | 10.3% | 24.4% | 5.8% | 15.3% | 3.8% | 5.3% |
| tt_025C_0v50 | 12.4 fF | 10.5% | 24.4% | 6.3% | 16.2% | 4.1% | 6.7% |
| tt_025C_0v50 | 4 ag_inv_1 | 10.8% | 24.9% | 6.4% | 16.4% | 4.1% | 6.8% |

The shapes of the chain edges at ss_025C_0v50, in the form `[models] waveform` takes:

| edges | points | each edge within |
|---|---|---|
| both directions (the chain shape) | in `char/waveform.txt` | 0.287 |
| rising | `[[0.000, 0], [0.179, 0.1], [0.332, 0.2], [0.778, 0.5], [1.332, 0.8], [1.683, 0.9], [2.256, 1]]` | 0.032 |
| falling | `[[0.000, 0], [0.488, 0.1], [0.808, 0.2], [1.338, 0.5], [1.808, 0.8], [2.010, 0.9], [2.619, 1]]` | 0.012 |

The edges into the benches loaded by gates lie within 0.032 transitions of their direction's shape, and the shapes
that the tt_025C_0v50 edges give lie within 0.044 of these.

## Reading

The ramp is too fast on rising inputs. A rising chain edge takes 0.92 transitions to climb from 80% to 99%, where
a ramp takes 0.32, and the `ag_inv_1` and `ag_nand2_1` outputs cross 50% about when the input reaches 99%, so
the whole tail counts. The tail is longer than the trim shape's because the driving inverter is loaded by gates,
whose capacitance at 0.5 V is largest near the rails, where a linear capacitor stays the same. The trim shape
therefore still gives rising inputs 14% to 16% short on the fast cells, though it fits the falling inputs within
1%. `ag_xor2_1`, about three times slower, feels the tail less.

The chain shape fits the cells best. Against the ramp it cuts the mean error from about 10% to about 4% and the
worst from about 24% to 5% to 7%. It does so by splitting the difference between the directions: rising inputs
come out 2% to 7% short and falling inputs 1% to 5% long. Each direction's edges are close to their own shape,
but the two shapes differ by up to 0.29 transitions, and `[models] waveform` takes one shape, so these few
percent are its price.

The kind of output load does not change the comparison: each error with four `ag_inv_1` loads lies within about
half a point of the same error with 12.4 fF. The delays themselves differ. Four `ag_inv_1` inputs give delays up
to 8.5% shorter than 12.4 fF, which the Liberty gives as the capacitance of the same four inputs, most on rising
outputs.

The study covers one driver (`ag_inv_1`), one slew, two loads and each cell's slowest arc, and compares delays
only. Output transitions, energy, edges from `ag_nand2_1` or `ag_xor2_1` outputs and the table's other slews are
not measured. The chain shape is fitted at ss_025C_0v50 and used at tt_025C_0v50.
