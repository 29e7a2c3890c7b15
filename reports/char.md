# Characterisation at 0.5 V

You get one Liberty file per corner of the specification, `lib/ag_tt_025C_0v50.lib` and
`lib/ag_ss_025C_0v50.lib`, for `ag_inv_1`, `ag_nand2_1` and `ag_xor2_1`. `make char` makes them from the
netlists that `signoff extract` writes, one ngspice session a cell and corner, and `make update` copies them
over `lib/`. The Verilog models take their `specify` delays from the ss file. `signoff` re-simulates the tables
(`logic`, `liberty`, `arcs`) and holds the committed files equal to a fresh run (`rebuilt`).

## How a corner is made

| step | what runs | what it gives |
|---|---|---|
| scale | `char/run.tcl scale CORNER`: a ramp into two `ag_inv_1` stages, each with a fanout-4 load of `ag_inv_1` gates, into the `ag_inv_1` under test, loaded by four more | the corner's FO4 delay (the slower edge), which sets every time quantity of the corner |
| cell | `char/run.tcl cell CELL CORNER`: `char/deck.tcl` writes one deck, ngspice runs it in `build/char/CORNER/CELL/` on one thread, `char/measure.tcl` reads it | leakage of every input state (one `op` each), and for every arc, side state, slew and load one transient with the input rising and then falling |
| library | `char/liberty.tcl` | the Liberty file, with area from the LEF |

Every time quantity follows the corner's FO4 delay: the index slews are fixed shares of it, each edge gets twice
its settling time (3 FO4 delays a fanout-4 load, from `char/cells.tcl`) before the next, and each point's
maximum step is its input slew over 20. A point therefore costs the same count of time points at either corner:
95,304 for `ag_inv_1` at tt against 95,226 at ss.

## Conventions

| item | value |
|---|---|
| delay | 50% of the input to 50% of the output |
| transition | 20% to 80% of the edge, `slew_derate_from_library` 1 |
| input edge | piecewise linear, the shape in `char/waveform.txt` (below), scaled so that its 20%-80% time is the index slew; stated in each file as its default `normalized_driver_waveform` and in `signoff/ag.toml` as `[models] waveform` |
| maximum transition | the largest slew index, as `default_max_transition` and each input's `max_transition` (below) |
| pin capacitance | charge drawn from the input's source over the whole edge, over the swing, at the third slew and third load; the greatest of the side states, rise and fall apart |
| leakage | power from every source at each input state, at gmin 1e-15 S; the cell's figure is the mean |
| energy | per output edge, from VPWR and VPB over the edge, less leakage over it, less the load's C V² on a rising output; in pJ |
| side states | a pin with one sense gets one arc, with the slowest of its side states at each point; a pin with both senses (`ag_xor2_1`) gets one arc per side state, with its `when` |

A falling output's energy comes out slightly negative (about -0.15 fJ for `ag_inv_1`): the input's edge pushes
charge back into VPWR through the pfet's gate overlap. The rise and fall energies are summed wherever they are
used.

## Index values

| index | points | basis |
|---|---|---|
| load, pF | 0.0031, 0.0062, 0.0124, 0.0217, 0.035, 0.055, 0.085 | one `ag_inv_1` input (3.10 fF at ss) is the first point; 2 and 4 of them and about 7 (the adder's real fanouts, 1 to 4 inputs of 3.7 to 4.5 fF each plus up to 3 fF of wire, land between the first and fourth points); the last is 16 inputs (49.6 fF) plus about 300 um of routed wire (35 fF) |
| slew, FO4 delays | 0.13, 0.3, 0.6, 1.0, 1.8, 3.5, 7 | from the fastest edge a cell makes (`ag_inv_1` into one input: 23.1 ns at ss, 0.135 FO4) to the slowest (`ag_xor2_1` into 85 fF: 1147 ns at ss, 6.7 FO4); the adder's cells see 0.3 to 1.8 |

The edge and capacitance figures are from the scale run and the committed ss Liberty (`make char` at 10bfcf3);
the adder's wiring is the extracted cells' from the sizing report.

| corner | FO4, ns | slews, ns |
|---|---|---|
| tt_025C_0v50 | 64.7 | 8.414, 19.42, 38.83, 64.72, 116.5, 226.5, 453.1 |
| ss_025C_0v50 | 171.3 | 22.27, 51.38, 102.8, 171.3, 308.3, 599.5, 1199 |

The last slew is the slowest edge each input is characterised for, and the files state it as
`default_max_transition` and as each input's `max_transition`: an edge beyond it would sit outside the tables,
where OpenSTA extrapolates, so OpenSTA lists it as a max slew violation (test power-5). Every output transition in
the tables lies within it, the greatest 412.7 ns at tt and 1147.2 ns at ss (`ag_xor2_1` into 85 fF; test
char-5.3), so a cell characterised here never hands the next one an edge it was not characterised for. Test
char-5.1 holds each file's slew axis equal to its own corner's scale run times the factors above.

## Input edge

At 0.5 V the next stage switches in the tail of its input edge, where a real edge is much slower than a ramp, so
the shape of the edge sets the delay. The characteriser drives every input with the shape in `char/waveform.txt`,
which the input waveform study writes (its section "Its output"): the mean of the rising and falling edges of an
`ag_inv_1` in a chain of gates at ss_025C_0v50, time from the edge's 1% point in 20%-80% transitions;
`[models] waveform` repeats it (test char-4.4) and each Liberty file states it as its `normalized_driver_waveform`.

One shape serves both edges, as `[models] waveform` takes one. The input waveform study
(`tclsh studies/waveform/waveform.tcl` at 01a3abb, `studies/waveform/`) drives each cell's slowest input with
real chain edges and compares:

| input edge, same 20%-80% transition | mean error at ss | worst error at ss |
|---|---|---|
| straight ramp | 10.1% | 23.9% |
| shape of an `ag_inv_1` loaded by a linear capacitor | 5.7% | 15.1% |
| the chain shape above | 3.6% | 5.3% |

With the chain shape, rising inputs come out 2% to 7% short and falling inputs 1% to 5% long.

## Results at the FO4 point

The third slew and the third load (12.4 fF), the slowest arc of each cell, from the committed files (`make char`,
committed at 485bdf1):

| cell | area um² | corner | rise ns | fall ns | rise transition ns | fall transition ns | input pF | energy fJ | leakage pW |
|---|---|---|---|---|---|---|---|---|---|
| `ag_inv_1` | 7.51 | tt | 67.4 | 56.6 | 50.1 | 25.5 | A 0.00320 | 0.530 | 5.91 |
| | | ss | 187.4 | 149.0 | 140.2 | 66.1 | A 0.00310 | 0.538 | 0.935 |
| `ag_nand2_1` | 11.26 | tt | 81.0 | 59.0 | 65.1 | 27.0 | A 0.00388, B 0.00386 | 1.286 | 5.70 |
| | | ss | 219.1 | 156.5 | 172.2 | 69.8 | A 0.00373, B 0.00371 | 1.287 | 0.876 |
| `ag_xor2_1` | 32.53 | tt | 200.8 | 174.7 | 70.0 | 45.3 | A 0.00462, B 0.00414 | 5.412 | 17.8 |
| | | ss | 543.1 | 437.0 | 197.7 | 100.2 | A 0.00447, B 0.00403 | 5.354 | 2.84 |

Energy is the rise plus fall internal energy of the costliest arc. The kit's cells beside these come with the
next issue.

## Checks

| check | run | result |
|---|---|---|
| `signoff` arcs: delays and slews at grid points and bends against its own ngspice runs, 5% or 2 ps | `signoff run signoff/ag.toml` at 485bdf1 | 91 of 91 items pass; the greatest difference is 1.3% (a fall slew of `ag_xor2_1` at ss) |
| `signoff` liberty, logic, rebuilt | the same run | 41, 13 and 11 items pass |
| OpenSTA `report_power`: one `ag_inv_1`'s internal and switching power against the toggle rate times its tables' energies and C V²/2 (test power-1) | `make test` | equal within 0.1% at tt and ss; a transposed power template fails it |
| time step: the FO4 point of `ag_inv_1` at tt at slew/20 and slew/80 (test char-3.1) | `make test` | delays within 0.10%, transitions within 0.17%, energies within 0.31%; 973 against 3,666 time points |
| hand calculation from one logged point (char-2.2): `ag_inv_1`'s cell_fall and rise_power, `ag_xor2_1`'s A when !B cell_rise, rise_power and fall_power | `make test` | equal to the last printed digit |
| the scale run's FO4 against the ss Liberty at its slew and load (char-4.2, char-4.3) | `make test` at 485bdf1 | fall: 171.3 ns run, 168 ns table (-1.9%); rise: 138.7 ns run, 159 ns table (+14.6%), a listed miss held between +10% and +20% |

The FO4 rise misses its 10% bound. About 8 points of it come from the load: four `ag_inv_1` gates load a rising
output less, up to its 50% point, than a linear capacitor of their charge over swing, which is what the tables and
OpenSTA use (the input waveform study: delays into four gates up to 8.5% shorter than into 12.4 fF, most on
rising outputs). About 5 points come from the single input shape, which is slower near the rail than a falling
chain edge. Read at the real edges' transitions, the Liberty gives the study's delays from 7.5% short to 14.3%
long, the long end on rising outputs into gates. Both bear on OpenSTA's path delays against ngspice (design review
DR-18), which the next issue measures on a chain.

## Not done

- Only the ag_ cells are characterised; the kit's cells beside them, the chain and the adder's timing come next.
- Pin capacitance is charge over swing, as the architecture's conventions say; a delay-equivalent capacitance
  of the gates, which would close most of the FO4 rise miss, was not tried.
- The input waveform is fitted at one slew and one load; edges from nand2 and xor2 outputs are not measured.
