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
| cell | `char/run.tcl cell CELL CORNER`: `char/deck.tcl` writes one deck, ngspice runs it in `build/char/CORNER/CELL/` on one thread, `char/measure.tcl` reads it | leakage of every input state (one `op` each), and for every arc, side state, slew and load one transient with the input rising and then falling; then the pin-load bench, a second session, for each input's delay-equivalent capacitance (section "Conventions") |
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
| pin capacitance | the linear capacitor, over four, that gives an `ag_inv_1` the 50% delay of four gates on the pin (the pin-load bench, below); `rise_capacitance` from the driver's rising output, as OpenSTA reads it when the load's net rises, `fall_capacitance` from its falling one; the greatest of the side states. `capacitance` is the greater of the two: a reader that takes one figure for both edges (OpenSTA's switching power, as the input energy row says) then never loads a net less than its gates do on either edge |
| charge over swing | charge drawn from the input's source over the whole edge, over the swing, at the third slew and third load; the greatest of the side states, rise and fall apart; kept in each cell's data beside the pin capacitance (`rise`, `fall` and `delay_rise`, `delay_fall` of each `capacitance` entry); `signoff`'s arcs check holds `capacitance` within a factor of 1.35 of its own |
| leakage | power from every source at each input state, at gmin 1e-15 S; the cell's figure is the mean |
| energy | per output edge, from VPWR and VPB over the edge, less leakage over it, less the load's C V² on a rising output; in pJ |
| input energy | per input edge, half of the edge's charge over swing less the pin's `capacitance` (the greater of rise and fall), times V², in pJ, the same at every input slew: OpenSTA books a net's C V² from its greater capacitance, half on each edge, and averages an input's rise and fall energy, so a cycle books the pin's whole charge |
| side states | a pin with one sense gets one arc, with the slowest of its side states at each point; a pin with both senses (`ag_xor2_1`) gets one arc per side state, with its `when` |

A falling output's energy comes out slightly negative (about -0.15 fJ for `ag_inv_1`): the input's edge pushes
charge back into VPWR through the pfet's gate overlap. The rise and fall energies are summed wherever they are
used.

At 0.5 V a gate draws little charge until its input passes the threshold, so four gates load an edge less, up to
its 50% point, than a linear capacitor of their charge over swing. The pin-load bench measures that load. After a
cell's deck, `char/run.tcl` writes `CELL_pins.sp` beside it and runs it as a second ngspice session:

| part | what |
|---|---|
| driver | the family's reference inverter (`ag_inv_1`), extracted, driven by the input shape at the third slew, rising then falling |
| gates | for each input pin and side state, four copies of the cell on that pin, their other inputs at the side state, each output loaded by the third load (12.4 fF), as at the charge over swing point |
| sweep | in the same transient, five more drivers into linear capacitors at 0.6, 0.75, 0.9, 1.05 and 1.2 times four pins' charge over swing (the mean of rise and fall) |
| figure | the capacitor, straight between the two sweep points whose delays bracket the gates' 50% delay, over four |
| failures | the gates' delay outside the sweep; a sweep point missing, garbled or not the capacitor the deck was written with; sweep delays that do not rise with the load; a driver's output not within 5% of its rail before the next edge |

The figures come out 0.81 to 1.00 of charge over swing, the rises 0.81 to 0.91 and the falls 0.89 to 1.00
(`make -j4 char` on the sources of f92f063). The bench runs in a session of its own because ngspice
loads the kit's models into a second circuit of one session about three times as slowly as into a fresh session.
It adds one transient a pin and side state and leaves the cell deck as it was: in that run every cell deck took
the time points it took before the bench (`ag_inv_1` 95,502 at tt, `ag_nand2_1` 191,607, `ag_xor2_1` 388,130), and
the pin-load sessions took 1,408, 2,799 and 5,630 more at tt and 1,409, 2,812 and 5,664 at ss, about 1.5% of each
cell's. Their CPU is mostly the second model load: 85 s over the six sessions (7.5 to 23.2 s each), against 274 s
for the cell decks.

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

The third slew and the third load (12.4 fF), the slowest arc of each cell, from the files of `make -j4 char` on
the sources of f92f063; its tables are those committed at 485bdf1, and only the pins' figures moved.
Input pF is each pin's `capacitance`, charge over swing its greater edge:

| cell | area um² | corner | rise ns | fall ns | rise transition ns | fall transition ns | input pF | charge over swing pF | energy fJ | leakage pW |
|---|---|---|---|---|---|---|---|---|---|---|
| `ag_inv_1` | 7.51 | tt | 67.4 | 56.6 | 50.1 | 25.5 | A 0.00284 | A 0.00320 | 0.530 | 5.91 |
| | | ss | 187.4 | 149.0 | 140.2 | 66.1 | A 0.00277 | A 0.00310 | 0.538 | 0.935 |
| `ag_nand2_1` | 11.26 | tt | 81.0 | 59.0 | 65.1 | 27.0 | A 0.00351, B 0.00353 | A 0.00388, B 0.00386 | 1.286 | 5.70 |
| | | ss | 219.1 | 156.5 | 172.2 | 69.8 | A 0.00337, B 0.00339 | A 0.00373, B 0.00371 | 1.287 | 0.876 |
| `ag_xor2_1` | 32.53 | tt | 200.8 | 174.7 | 70.0 | 45.3 | A 0.00434, B 0.00382 | A 0.00462, B 0.00414 | 5.412 | 17.8 |
| | | ss | 543.1 | 437.0 | 197.7 | 100.2 | A 0.00421, B 0.00374 | A 0.00447, B 0.00403 | 5.354 | 2.84 |

Energy is the rise plus fall internal energy of the costliest arc. The kit's cells beside these are in "Beside
the kit" below, each family at its own FO4 point.

## Checks

| check | run | result |
|---|---|---|
| `signoff` arcs: delays and slews at grid points and bends against its own ngspice runs, 5% or 2 ps; each pin's `capacitance` within a factor of 1.35 of its own charge over swing | `signoff run signoff/ag.toml --only liberty,logic,arcs,rebuilt` on the sources of f92f063, after `make -j4 char update` | 95 of 95 items pass; the greatest difference is 1.3% (a fall slew of `ag_xor2_1` at ss); `capacitance` is 0.89 to 1.19 of the check's charge over swing |
| `signoff` liberty, logic, rebuilt | the same run | 41, 13 and 11 items pass |
| OpenSTA `report_power`: one `ag_inv_1`'s internal and switching power against the toggle rate times its tables' energies and C V²/2 (test power-1) | `make test` | equal within 0.1% at tt and ss; a transposed power template fails it |
| one net's energy a cycle, `ag_inv_1` into four `ag_inv_1` and 1 fF at the third slew index, an edge every 20 slews: `report_power` against ngspice's supply charge on freshly extracted netlists (power-6 to power-9) | `tclsh tests/all.tcl power` at f92f063 | the net at tt: 3.449 fJ in ngspice, 3.454 fJ from the committed Liberty (+0.13%) and from one with pin capacitance at 0.85 of charge and input energy (+0.13%); the five cells: 5.881 fJ, 5.938 fJ (+0.97%) and 5.938 fJ (+0.97%); at ss the net +0.11% and the five cells +0.85% and +0.84%; limit 5%; with no input energy, at 0.90 and 0.81 of charge, the net is 8.1% and 15.5% short and fails |
| time step: the FO4 point of `ag_inv_1` at tt at slew/20 and slew/80 (test char-3.1) | `make test` | delays within 0.10%, transitions within 0.17%, energies within 0.31%; 973 against 3,666 time points |
| hand calculation from one logged point (char-2.2): `ag_inv_1`'s cell_fall and rise_power, `ag_xor2_1`'s A when !B cell_rise, rise_power and fall_power | `make test` | equal to the last printed digit |
| the scale run's FO4 against the ss Liberty at its slew and four `ag_inv_1` inputs of its `rise_capacitance` or `fall_capacitance` (char-4.2, char-4.3), limit 10% | `tclsh tests/all.tcl char` on the sources of f92f063 | fall: 171.3 ns run, 162.6 ns table (-5.1%); rise: 138.7 ns run, 146.6 ns table (+5.7%) |
| pin-load bench against a hand interpolation (char-7.3): the `ag_inv_1` case's gates against its sweep, straight between the points that bracket them | the same run | 2.77238 fF rising and 2.83859 fF falling, equal to the last printed digit; a swapped edge and a doubled figure planted in copies of the reader miss it (char-7.12) |
| a second simulation (char-8.1): a deck of the test's own at tt, an `ag_inv_1` into four `ag_inv_1` A pins beside ten more into linear loads at 0.94 to 1.06 of four times the committed `rise_capacitance` and `fall_capacitance`, limit 2% | the same run | rise 2.77268 fF found against 2.77283 fF stated (-0.01%), fall 2.83832 against 2.83861 fF (-0.01%); a doubled stated figure puts the gates outside the sweep and fails (char-8.2) |

With charge over swing the FO4 rise was 14.6% over its run (`make test` at 485bdf1), about 8 points of it from
the load: four `ag_inv_1` gates load a rising output less, up to its 50% point, than a linear capacitor of their
charge over swing. The delay-equivalent capacitance takes those points out. The fall moved from -1.9% to -5.1%:
the tables now read it at the gates' lighter load, and the one input shape, whose tail is shorter than a rising
chain edge's, leaves rising inputs short (section "Input edge").

## Beside the kit

`make kit` puts the kit's `sky130_fd_sc_hd__inv_1`, `__nand2_1` and `__xor2_1` through the same deck writer,
reader and Liberty writer as the ag cells, and prints each ag cell beside its kit cell. It is a report, not part
of `make` or CI. Each family runs at its own time scale: the kit's scale run has `sky130_fd_sc_hd__inv_1` in
every stage, and its FO4 sets the kit's slews and windows.

| step | what runs | what it gives |
|---|---|---|
| extract | `signoff extract signoff/ag.toml` on the three kit cells, `--to build/kit/extracted` | C-only netlists of the kit's layouts |
| scale | `char/run.tcl scale CORNER -family kit`; `char/run.tcl scale CORNER` for the committed ag files | each family's FO4 (`build/kit/char/`, `build/kit/ag/`) |
| cell | `char/run.tcl cell CELL CORNER -build build/kit/char -extracted build/kit/extracted`, a session a cell and corner | the kit's tables at its own slews and at the ag loads |
| library | `char/liberty.tcl -lef` with the kit's `sky130_fd_sc_hd.lef` | `build/kit/lib/kit_CORNER.lib`, areas from the kit's LEF |
| compare | `char/compare.tcl` on `lib/ag_CORNER.lib`, the kit's files and both scale files | `build/kit/compare.md`, the table below |

The kit's files keep the ag load index in pF: the kit's FO4 load (about 7 fF) lies inside it, and you can read both
families at one load. Their slews are the ag shares of the kit's FO4, and their input edge is the shape of
`char/waveform.txt`; both were chosen for the ag cells. The kit `xor2_1`'s slowest output edge (into 85 fF) is
3.3 (tt) to 3.9 (ss) times the last slew index, so use the kit's files only at and near the FO4 point. Every kit
point settled within the ag cells' window.

Each cell is read at its own family's FO4 point. The load is four inputs A of the family's inv_1, with their
capacitance from its Liberty. The input edge is the family's scale-run FO4 transition in the input's direction.
The tables are read bilinearly. Delay and output transition are the slowest arc's; input capacitance is the
greatest input's. Energy is the costliest arc's rise plus fall internal energy, each edge at its own input edge.
Leakage is the mean over the input states.

From `make kit` at f92f063, with each pin at its delay-equivalent capacitance (the kit's pins driven by the
kit's inverter): its ngspice sessions, the pin-load benches included, took 274 CPU-seconds, one job at a time;
the kit's scale runs needed two windows at tt and three at ss:

| family | corner | reference | FO4 ns | load pF | input rise ns | input fall ns |
|---|---|---|---|---|---|---|
| ag | tt | `ag_inv_1` | 64.72 | 0.01135 | 45.06 | 26.3 |
| kit | tt | `sky130_fd_sc_hd__inv_1` | 2121 | 0.00595 | 2129 | 833.2 |
| ag | ss | `ag_inv_1` | 171.3 | 0.01108 | 123.6 | 67.04 |
| kit | ss | `sky130_fd_sc_hd__inv_1` | 11152 | 0.005914 | 14988 | 4375 |

| cell | corner | area um² | FO4 rise ns | FO4 fall ns | rise transition ns | fall transition ns | input pF | energy fJ | leakage pW |
|---|---|---|---|---|---|---|---|---|---|
| `ag_inv_1` | tt | 7.507 | 54.93 | 60.67 | 45.79 | 25.88 | 0.002839 | 0.5303 | 5.914 |
| `sky130_fd_sc_hd__inv_1` | tt | 3.754 | 2129 | 1850 | 1841 | 747.4 | 0.001487 | 0.4437 | 0.006972 |
| kit/ag | tt | 0.5 | 38.8 | 30.5 | 40.2 | 28.9 | 0.524 | 0.837 | 0.00118 |
| `ag_inv_1` | ss | 7.507 | 149.7 | 163 | 126.3 | 67.85 | 0.002771 | 0.5376 | 0.9352 |
| `sky130_fd_sc_hd__inv_1` | ss | 3.754 | 13284 | 10277 | 11770 | 3915 | 0.001478 | 0.4562 | 0.002355 |
| kit/ag | ss | 0.5 | 88.7 | 63.1 | 93.2 | 57.7 | 0.534 | 0.849 | 0.00252 |
| `ag_nand2_1` | tt | 11.26 | 68.19 | 62.56 | 60.87 | 26.47 | 0.003525 | 1.288 | 5.703 |
| `sky130_fd_sc_hd__nand2_1` | tt | 3.754 | 2290 | 2418 | 2005 | 918.1 | 0.001525 | 0.6681 | 0.007362 |
| kit/ag | tt | 0.333 | 33.6 | 38.6 | 32.9 | 34.7 | 0.433 | 0.519 | 0.00129 |
| `ag_nand2_1` | ss | 11.26 | 180.7 | 169.2 | 158.4 | 68.36 | 0.003391 | 1.288 | 0.8759 |
| `sky130_fd_sc_hd__nand2_1` | ss | 3.754 | 14487 | 12502 | 12908 | 4007 | 0.001515 | 0.6922 | 0.002612 |
| kit/ag | ss | 0.333 | 80.2 | 73.9 | 81.5 | 58.6 | 0.447 | 0.537 | 0.00298 |
| `ag_xor2_1` | tt | 32.53 | 187.6 | 177.3 | 65.18 | 42.43 | 0.00434 | 5.416 | 17.84 |
| `sky130_fd_sc_hd__xor2_1` | tt | 8.758 | 5888 | 4528 | 4797 | 730.8 | 0.003145 | 1.929 | 0.02042 |
| kit/ag | tt | 0.269 | 31.4 | 25.5 | 73.6 | 17.2 | 0.725 | 0.356 | 0.00114 |
| `ag_xor2_1` | ss | 32.53 | 502.8 | 447.3 | 180.6 | 92.76 | 0.004209 | 5.359 | 2.839 |
| `sky130_fd_sc_hd__xor2_1` | ss | 8.758 | 36306 | 26077 | 30386 | 3783 | 0.00313 | 1.976 | 0.007124 |
| kit/ag | ss | 0.269 | 72.2 | 58.3 | 168 | 40.8 | 0.744 | 0.369 | 0.00251 |

### A second simulation of the kit's time scale

The kit inv_1's scale run (real kit gates, a chain-shaped edge) against the kit Liberty, read at the run's input
slew and four gates' capacitance, as checks char-4.2 and char-4.3 do for `ag_inv_1`. Tests kit-6.1 and kit-6.2
read the files of the first `make kit` run (on the sources of 8e10cc7, pins at charge over swing), which
`tests/fixtures/kit/` keeps; the other rows are read from the files of the run above, pins at their
delay-equivalent capacitance:

| figure | files | scale run | kit Liberty | difference |
|---|---|---|---|---|
| FO4 fall at ss, held within 10% (test kit-6.1) | fixtures, charge over swing | 11152 ns | 10197 ns | -8.6% |
| FO4 rise at ss, a listed miss held between +20% and +40% (test kit-6.2) | the same | 11121 ns | 14486 ns | +30.3% |
| FO4 fall at ss | `make kit` at f92f063, delay-equivalent | 11152 ns | 9900 ns | -11.2% |
| FO4 rise at ss | the same | 11121 ns | 13141 ns | +18.2% |
| FO4 fall at tt | the same | 2121 ns | 1795 ns | -15.4% |
| FO4 rise at tt | the same | 1824 ns | 2115 ns | +16.0% |

A doubled kit `cell_fall` table fails kit-6.1 (+82.9%), and so does a doubled scale-run fall (-54.3%). With the
delay-equivalent pins the kit inverter's rise comes out 16% to 18% long and its fall 11% to 15% short, where
`ag_inv_1`'s lie within 6% (test char-4.3). The tables' input edge is an `ag_inv_1` chain edge, while the kit's
own edges are lopsided: its FO4 rise transition is 2.6 (tt) to 3.4 (ss) times its fall, against 1.7 to 1.8 for
`ag_inv_1`. Read the kit inverter's delays in the table above as about 17% long rising and 13% short falling
against a chain of its own gates; the kit's nand2 and xor2 were not measured against chains.

### Against the design review's figures

The design review's figures were measured before the re-sizing, with its own benches.

| figure | design review | this run |
|---|---|---|
| kit/ag FO4 delay at tt | about 20 | 32.8 for the inverters' scale runs; 25 to 39 for the cells' arcs |
| kit/ag FO4 delay at ss | about 33 | 65.1 for the inverters' scale runs; 58 to 89 for the cells' arcs |
| ag/kit leakage | about 200 | 775 to 874 at tt, 335 to 398 at ss |

The gap is mostly the re-sizing. The sizing report ("Sizing study", section "Chosen and old, on the extracted netlists") gives the new ag
cells 2.2 (inverter) to 3.9 (xor2) times less worst-arc delay at ss than the old ones. At tt the inverter's gain is
1.75 (121.0 to 69.0 ns). The review's 33 times 2.2 is 73 at ss, and its 20 times 1.75 is 35 at tt. The leakage
comes from the pull-ups: with its pfet_01v8 off, `ag_inv_1` leaks 11.7 pW at tt, while the kit inv_1's
pfet_01v8_hvt leaks 0.0012 pW. With the nfet off, the two leak 0.089 and 0.013 pW (the Liberty files' `leakage_power`
states). The new `ag_inv_1` has four pfet fingers where the old one had one, and four times the review's 200 is
800, as at tt. At ss the ratio is about half that; this run does not examine why.

## Path accuracy

The block error test takes its errors from ngspice and its late list from OpenSTA, so the two must agree along a
whole path: within 50 ns at ss and 25 ns at tt (design review DR-18, DR-21). The chain bench, `make chain`
(`studies/chain/`), times random chains of the cells by both tools and prints every stage.

| item | how |
|---|---|
| chains | four, drawn from seed 18; `tclsh studies/chain/chain.tcl chains` lists them |
| gates | a driving `ag_inv_1`, then ten stages, each `ag_inv_1`, `ag_nand2_1` or `ag_xor2_1` on a random input; a nand2's side input at 1, an xor2's at 0 or 1 at random, which sets its sense |
| load of each output | the next stage, 0 to 3 more inputs of random cells (side inputs held as a stage's, their outputs floating) and 0 to 3.0 fF of wire |
| input | the characteriser's input shape at the third slew index (38.83 ns at tt, 102.8 ns at ss), rising, then falling |
| ngspice | the extracted netlists behind the characteriser's deck head and models; one transient a chain and corner, one thread, a run folder each; a window of 3 FO4 delays a gate after each launch, maximum step an FO4 delay over 20; 50% of the input to 50% of each output, slews 20% to 80%; every node checked at its level before the first launch and at the end of each window |
| OpenSTA | the same chain in Verilog, side inputs as constants; `lib/ag_CORNER.lib`, each wire as `set_load` on its net, `set_input_transition` of the same slew; `report_checks -unconstrained` from each launch edge |

On chain 1 at tt, a maximum step of an FO4 delay over 160 moved no path delay by more than 0.2 ns.

Three attempts, each on the same chains, the same ngspice runs and the same extracted netlists; the differences
are OpenSTA less ngspice, least and greatest over the eight paths of a corner:

| attempt | pin capacitance | input shape of the tables | run | tt, ns | tt, % | ss, ns | ss, % |
|---|---|---|---|---|---|---|---|
| 1 | charge over swing | the chain shape (`char/waveform.txt`) | `make -j2 chain` on 8e10cc7 | +57.7 to +74.3 | +6.27 to +8.69 | +159.0 to +221.5 | +6.93 to +9.55 |
| 2, kept | delay-equivalent | the chain shape | `make -j4 char update`, then `make -j2 chain`, on the sources of f92f063 | -0.0 to +19.6 | -0.00 to +2.30 | +18.7 to +68.6 | +0.64 to +3.05 |
| 3 | delay-equivalent | the falling chain edges' own shape (the input waveform study's "falling" row) | the same sources characterised again in a scratch tree with that shape, and the chain bench on its Liberty | -43.8 to -20.4 | -4.00 to -2.38 | -93.3 to -36.8 | -3.28 to -1.64 |

The delay-equivalent capacitance does most of the work: every path at tt is within the 25 ns aim. At ss three
of the eight launches stay over 50 ns: chain 1's rise (+57.6 ns), chain 2's fall (+68.6 ns) and chain 4's fall
(+58.5 ns). Attempt 3 fits the falling inputs, whose rising outputs carry what is left, and it moves the error to
the other edge instead of taking it out: falling outputs of `ag_inv_1` and `ag_nand2_1` come out 8.5% and 9.9%
short at ss, and every path short, the worst by 93.3 ns. Attempt 2 is kept: it meets the aim at tt and has the
least worst at ss. Attempt 3 would also need a shape that `make waveform` does not write.

The paths of attempt 2, in ns:

| chain | gates: inv, nand2, xor2 | input | tt ngspice | tt OpenSTA | tt difference | ss ngspice | ss OpenSTA | ss difference |
|---|---|---|---|---|---|---|---|---|
| 1 | 5, 3, 3 | rise | 955.7 | 970.1 | +14.4 (+1.51%) | 2528.7 | 2586.2 | +57.6 (+2.28%) |
| | | fall | 939.4 | 944.2 | +4.8 (+0.51%) | 2400.7 | 2430.5 | +29.8 (+1.24%) |
| 2 | 6, 2, 3 | rise | 818.3 | 830.9 | +12.6 (+1.54%) | 2128.6 | 2171.1 | +42.5 (+2.00%) |
| | | fall | 854.9 | 874.5 | +19.6 (+2.30%) | 2248.1 | 2316.7 | +68.6 (+3.05%) |
| 3 | 3, 4, 4 | rise | 1129.7 | 1131.0 | +1.3 (+0.11%) | 2935.6 | 2967.3 | +31.7 (+1.08%) |
| | | fall | 1125.2 | 1125.2 | -0.0 (-0.00%) | 2912.4 | 2931.1 | +18.7 (+0.64%) |
| 4 | 3, 6, 2 | rise | 830.0 | 839.7 | +9.6 (+1.16%) | 2099.8 | 2138.3 | +38.6 (+1.84%) |
| | | fall | 848.8 | 863.5 | +14.7 (+1.74%) | 2269.0 | 2327.6 | +58.5 (+2.58%) |

Summed over the 88 stage edges of each corner by cell and output edge, OpenSTA against ngspice:

| cell | output edge | stages | tt excess ns | tt delay | tt slew | ss excess ns | ss delay | ss slew |
|---|---|---|---|---|---|---|---|---|
| `ag_inv_1` | rise | 17 | +46.6 | +5.34% | -0.81% | +136.5 | +5.93% | -1.51% |
| | fall | 17 | -19.1 | -1.83% | +2.12% | -21.2 | -0.77% | +4.15% |
| `ag_nand2_1` | rise | 15 | +61.6 | +6.88% | -3.57% | +178.0 | +7.72% | -3.44% |
| | fall | 15 | -42.0 | -4.26% | +1.37% | -69.9 | -2.71% | +3.68% |
| `ag_xor2_1` | rise | 12 | +37.2 | +2.03% | -0.48% | +113.0 | +2.32% | -0.65% |
| | fall | 12 | -7.2 | -0.38% | +2.42% | +9.4 | +0.20% | +3.75% |

Against attempt 1, the rising outputs' excess fell from 14% to 17% of their delay to 5% to 8% for `ag_inv_1` and
`ag_nand2_1`, and OpenSTA's slews, 7% to 12% long, are now within 4.2% either way. What is left is in the delay
tables, on the edge the one input shape fits worse: rising outputs come from falling inputs, which the chain shape
gives a longer tail than a falling chain edge has (section "Input edge"). The driving `ag_inv_1`, whose input edge
is the tables' own, is within 0.9 ns at both corners. At an xor2's output OpenSTA takes the delay from the arc of
the side state held, but the slew from both side states' arcs, whichever is slower (`report_dcalc` on chain 4 at
tt, attempt 1).

Test chain-5.1 runs chain 4 at tt in `make test` (about 25 CPU-seconds) and holds it to 25 ns: +14.7 ns (+1.74%)
on the falling launch, a plain test since attempt 2.

Attempt 2's figures are from `make -j2 chain` on the sources of f92f063: 125 s on two jobs, 4.0
CPU-minutes, of which ngspice took 241 s. Attempt 3 ran the same chains with the real chain bench sourced in a
scratch driver whose Liberty came from a scratch copy of `char/` with that shape as `char/waveform.txt`; its
ngspice paths equal attempt 2's. Each corner's table is in `build/chain/CORNER/summary.md`.

## ag_dfxtp_1 on its schematic netlist

The flop is not in the library yet (its layout waits on the schematic's tap ties; "Sizing study", section
"ag_dfxtp_1"), but the characteriser takes it: CLK-to-Q tables on the same slew and load indexes, leakage in
its eight states, the clock's own pulse as the CLK pin's energy, the pin-load bench on CLK (D low) and D (CLK
low), and `setup_rising` and `hold_rising` tables of 3 x 3 (D slew by CLK slew). Each constraint is bisected
in 8 steps from a bracket of 1.5 times CLK-to-Q either side: setup where CLK-to-Q has grown by 10% over its
value with early D (second review, case 4), hold the same from the other side; a bracket that does not hold
the change fails, and so does a Q between 10% and 90% of VDD. The latest D still captured is searched the
same way and written to `wrong_value.txt`; there a Q still undecided at the window's end counts as not
captured, since that search closes in on the metastable point.

Run: `tclsh char/run.tcl cell ag_dfxtp_1 CORNER -extracted build/flop_char/extracted -build build/flop_char`
on the schematic's CDL, on the sources of 4bf93df:

| figure | tt | ss |
|---|---|---|
| CPU, all sessions | 890.9 s | 889.2 s |
| of it the nine trial sessions | 808.1 s | 804.4 s |
| CLK-to-Q at the FO4 point, rise / fall | 104.8 / 110.6 ns | 243.7 / 255.6 ns |
| setup, D rise / fall (third D and CLK slews) | -9.08 / 16.85 ns | -23.96 / 38.94 ns |
| hold, D rise / fall | 53.15 / 71.30 ns | 134.78 / 182.70 ns |
| CLK capacitance rise / fall, delay-equivalent (charge over swing) | 2.19 / 2.41 fF (2.58 / 2.59) | 2.10 / 2.33 fF (2.48 / 2.48) |
| D capacitance rise / fall, delay-equivalent (charge over swing) | 6.47 / 6.05 fF (10.84 / 10.83) | 6.50 / 6.00 fF (10.52 / 10.50) |

Against the sizing bench's setup (a second simulation, with its own clock net, D driver and Q load), D rising
agrees within one bisection step (-24.0 against -23.6 ns at ss); D falling does not (+38.9 against -19.4 ns at
ss, +16.9 against -8.0 ns at tt), and the cause is not found: the pending row `agtrip:ag_dfxtp_1` says so.
Test char_flop-8.2 holds, at one point, that the cell is disturbed 30% short of its setup and hold (30% less
time for D) and captures at the wrong-value points. The trials cost about 90% of a corner's 890 CPU-seconds,
against the 321 that "CI budget" projects for the flop.

## Not done

- The adder's timing is in "Adder timing at ss"; only its worst path was compared with the tables, not with ngspice.
- The kit's files serve the comparison only: their slew index and input edge are the ag cells', and the kit
  inverter's delays miss a chain of its own gates by 11% to 18% (above). Neither was fitted to the kit.
- OpenSTA is within 50 ns of ngspice on five of the eight chain paths at ss, not on all; the rest is the one
  input shape serving both edges (section "Path accuracy"). No shape between the chain shape and the falling
  edges' own was tried.
- The pin-load bench takes each pin's figure with one driver (`ag_inv_1`), at one slew, into four gates whose
  outputs carry 12.4 fF; how the figure moves with fanout, slew and the gates' own load was not measured here.
- The input waveform is fitted at one slew and one load; edges from nand2 and xor2 outputs are not measured.
