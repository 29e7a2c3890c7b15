# agtrip

A SKY130 standard-cell library for one job: an 8-bit accumulator that runs at 0.5 V and whose
endpoint registers flag late transitions, so that its supply can be trimmed until errors begin. The kit's
`sky130_fd_sc_hd` is not characterised near 0.5 V and its `pfet_01v8_hvt` pull-ups are too weak there, so
the critical path is our own `ag_*` cells: pull-downs `nfet_01v8_lvt`, pull-ups `pfet_01v8`, no hvt device,
drawn in 2.72 um rows on the kit's `unithd` site so that they abut the kit's tap, fill and decap cells.

## Cells built so far

| cell | function | sites | kit cell it stands beside |
|---|---|---|---|
| `ag_inv_1` | Y = !A | 6 | `sky130_fd_sc_hd__inv_1` (3 sites) |
| `ag_nand2_1` | Y = !(A & B) | 9 | `sky130_fd_sc_hd__nand2_1` (3 sites) |
| `ag_xor2_1` | X = A ^ B, as four nand2 | 26 | `sky130_fd_sc_hd__xor2_1` (7 sites) |

Each cell has the kit's ports in the kit's order: inputs, `VGND VNB VPB VPWR`, output, and Liberty at tt and
ss, 0.5 V, 25 C (`lib/`), characterised from its extracted netlist; `reports/char.md` gives its conventions
and figures. The rest of the
plan (flops, the error-detecting flop, the accumulator, the studies) is listed row by row in
`signoff/pending`, which CI prints.

## Commands

    make            # build every view from source, extract and characterise, then sign off
    make test       # the test suite (tcltest); its last line is "N passed, N failed"

The last line of `make` is the verdict of `signoff run signoff/ag.toml`. On a clean clone `make` took
5.5 minutes and `make test` 2.5, with an empty HOME (this machine, one job, at 29e3fbf); `make -j8` runs the characterisation
sessions side by side, and "CI budget" gives each step's time.

The Makefile looks for the kit under `/opt/pdk` and for the Python with the `klayout` module at
`/opt/eda/bin/python3`. If yours are elsewhere, set `PDK_ROOT` (the folder that holds `sky130A`) and
`PYTHON_EXE` before you run `make`.

Stage targets:

| target | what it does |
|---|---|
| `make cells` | draws each cell in Magic: GDS, LEF and .mag into `build/` |
| `make views` | writes the CDL from the xschem schematics and the Verilog models (delays from the committed ss Liberty) into `build/` |
| `make extract` | `signoff extract` of every drawn cell into `build/extracted/`, the netlists the characteriser reads |
| `make char` | characterises every cell at tt and ss, 0.5 V, two ngspice sessions a cell and corner (the cell deck, then its pin-load bench, `CELL_pins.sp`), in parallel with `-j`; Liberty into `build/lib/` |
| `make update` | reads every built view back (each Liberty through the Verilog writer, each CDL and LEF for its cell), then copies the fresh Liberty, CDL, LEF and Verilog over `lib/`, `cdl/`, `lef/`, `verilog/`; copies nothing when one fails |
| `make signoff` | `signoff run signoff/ag.toml`, whole |
| `make corners` | draws each cell at the corners of its finger-count ranges into `build/corners/` and runs `signoff run signoff/corners.toml --only drc` on each of the eight variants, in parallel with `-j` (`scripts/corners.sh list`, `draw VARIANT`, `check VARIANT`) |
| `make sizing` | the sizing study: candidates at schematic level with the drawn cells' wiring, the choice at ss (about 36 CPU-minutes) |
| `make sizing-extracted` | the drawn cells' extracted netlists through the sizing bench |
| `make flop` | the `ag_dfxtp_1` sizing bench: candidates at schematic level with the drawn cells' wiring at ss and tt, then the chosen one's writes, retention and 0.3 V writes; writes `build/flop/bench/summary.md` (about 21 CPU-minutes) |
| `make path` | the flop-adder-flop path probe at ss; writes its ledger to `build/path/ledger.md` |
| `make seam` | the seam study |
| `make chain` | the chain bench: four random ten-stage chains of the cells timed by OpenSTA from `lib/` and by ngspice from the extracted netlists, at tt and ss, a corner a job under `-j`; prints each stage and writes each corner's table to `build/chain/CORNER/summary.md` (about 4 CPU-minutes) |
| `make waveform` | the input waveform study: real chain edges against a ramp and fitted shapes as the cells' input; writes `char/waveform.txt`, the characteriser's input edge (then copy the `[models] waveform` line it prints into `signoff/ag.toml` and run `make char update`) |
| `make kit` | the kit's `inv_1`, `nand2_1` and `xor2_1` beside ours: extracted by `signoff extract`, characterised by the same decks at the kit `inv_1`'s FO4, Liberty into `build/kit/lib/`, then `build/kit/compare.md`, the table against the committed `lib/`; a report, not part of `make` or CI (about 4 CPU-minutes) |
| `make block` | maps the accumulator's adder to `ag_inv_1`, `ag_nand2_1` and `ag_xor2_1` from the committed ss Liberty (Yosys), simulates it against the RTL (Icarus Verilog) and times it at ss and tt (OpenSTA, no wires yet), each worst path checked against the Liberty tables; writes `build/block/acc8/timing.md` (seconds) |

CI runs `.ci/run` from a clean clone.

## Using the views

| view | files | notes |
|---|---|---|
| Liberty | `lib/ag_tt_025C_0v50.lib`, `lib/ag_ss_025C_0v50.lib` | times in ns, loads in pF, energies in pJ; `default_max_transition` and each input's `max_transition` are the slowest edge characterised; the input edge's shape is the library's `normalized_driver_waveform`; `report_power` and `write_sdf` run on them in OpenSTA |
| LEF | `lef/CELL.lef` | site `unithd`, `SYMMETRY X Y R90`, the rails `SHAPE ABUTMENT`; read with the kit's technology LEF |
| Verilog | `verilog/CELL.v` | functional models with `specify` delays from the ss Liberty; Icarus Verilog needs `-gspecify` (without it every delay is 0), and `-DUSE_POWER_PINS` adds the supply ports |
| CDL | `cdl/CELL.cdl` | the schematics' LVS netlists, ports in the kit's order |

## The characteriser

`make char` runs these for you; you run them by hand to look at one session. After the cell deck, `run.tcl` writes
and runs the pin-load bench, `build/char/CORNER/CELL/CELL_pins.sp`; `measure.tcl cell` reads its log,
`CELL_pins.log`, beside the deck's.

    tclsh char/run.tcl scale CORNER ?options?        # the family's inverter's FO4: build/char/CORNER/scale.txt
    tclsh char/run.tcl cell CELL CORNER ?options?    # one session: build/char/CORNER/CELL/CELL.data
    tclsh char/deck.tcl scale CORNER FOLDER ?options?              # the scale deck alone
    tclsh char/deck.tcl cell CELL CORNER FOLDER -scale FILE ?options?  # a cell's deck alone
    tclsh char/deck.tcl bench SPEC OUT ?options?         # a study's deck from its spec (studies/sizing)
    tclsh char/measure.tcl cell CELL CORNER LOG OUT.data -scale FILE   # read a session's log again
    tclsh char/liberty.tcl ?-lef DIR|FILE? OUT.lib DATAFILE ...      # one corner's Liberty, named FAMILY_CORNER
    tclsh char/compare.tcl ?-out FILE? FIRST.lib FIRST_SCALE SECOND.lib SECOND_SCALE ...  # two families side by side
    tclsh char/verilog.tcl -lib LIBERTY OUTDIR ?CELL ...?             # the Verilog models

| option | default | what |
|---|---|---|
| `-extracted DIR` | `build/extracted` | the extracted netlists, `CELL.spice` |
| `-family NAME` | `ag` | the family whose reference inverter the scale deck runs (`kit`: `sky130_fd_sc_hd__inv_1`); a cell's deck refuses another family's scale file |
| `-build DIR` | `build/char` | the runs' folders (`run.tcl` only) |
| `-kit NAME` | `sky130A` | the kit under `PDK_ROOT` whose combined models the decks load |
| `-limits FILE` | `signoff/ag.limits.toml` | the corners |
| `-divisor N` | 20 | each point's maximum step is its input slew over N |
| `-only ARC,SLEW,LOAD` | all | one point of the tables (1-based), for the step comparison |

A sequential cell (`ag_dfxtp_1`, not in the library yet) adds nine trial sessions of setup and hold after its
deck and writes `wrong_value.txt`, the latest D still captured, beside its data. Each session runs ngspice on
one thread in its own folder, prints a line as each arc starts and, at the end,
its accepted time points and CPU seconds. The reader stops on any line of the deck's own it can't parse, a
failed `meas`, a missing or repeated point, or an output that did not settle; the Liberty writer stops on any
value that is not a finite number, and writes no file. The input edge's shape is `char/waveform.txt`, which
the input waveform study writes (`make waveform`).

## Tests

`make test` runs `tclsh tests/all.tcl`: each `tests/*.test` in a tclsh of its own, its output
indented, and "N passed, N failed" last; it exits 1 when anything failed. `tclsh tests/all.tcl char
runner` runs only the named files (glob patterns of names without `.test`); `-help` prints the usage.
No clock stops a file: every run inside a test is bounded by a count.

| result | counts as |
|---|---|
| passed | passed |
| failed, or a file that stops before its end | failed |
| skipped, not in `tests/known_misses.txt` | failed |
| skipped, listed as `NAME: reason` | a known miss, printed, neither passed nor failed |
| skipped, listed as `NAME: band LOW% to HIGH%: reason` | a known miss when the figure the test reports (`agtest::figure`) lies in the band, ends included; failed outside it or with no figure |
| listed, and ran and passed | failed |
| listed, and did not run | failed when every file ran; a note when you name files |

## Tools the project needs

- `signoff`, the sign-off command on this machine (`signoff help`). It is the project's sign-off: it judges
  DRC (the kit's KLayout deck and Magic's full rules), abutment, LVS, extraction, LEF, originality, the
  models and the specification. Its last line is the verdict, and **only `SIGNOFF PASS` is signed off**;
  `SIGNOFF OPEN` means that everything that failed is on the pending list, `SIGNOFF FAIL` that something
  else failed. The project does not wrap or re-implement its checks.
- Magic 8.3 with the kit's `sky130A.magicrc` (layout scripts, GDS, LEF), xschem 3.4 (schematics, CDL),
  ngspice 45 (benches), KLayout with its Python module (studies), `tclsh` 8.6 with tcltest, GNU make,
  Yosys 0.69 with ABC (synthesis), OpenSTA (timing), Icarus Verilog (functional check of a mapped netlist).
  The kit is `$PDK_ROOT/sky130A` (sky130_fd_pr devices, sky130_fd_sc_hd neighbours).
  Every package named in the brief is served on this machine; none had to be replaced.

## Layout

| path | what |
|---|---|
| `rules/sky130.tcl` | the rule table: SKY130 periphery rules by name, the kit's edge numbers, the template derived from them, device sizes |
| `layout/` | Magic Tcl procs: `template.tcl` (start a cell: boundary, rails, wells, implants by mask hints), `devices.tcl` (fet rows, contacts, gate contacts, wires, pins), `write.tcl` (GDS, LEF, .mag), `cell.tcl` (sources the three for a cell script) |
| `cells/NAME/` | `NAME.tcl` layout script; `NAME.sch`, `NAME.sym` xschem schematic and symbol; `cells/xschemrc` |
| `scripts/` | `xschem_cdl.sh` writes a cell's CDL from its schematic; `update.sh` reads the built views back and copies them over the committed ones; `corners.sh` draws and judges the range corners |
| `cdl/`, `lef/`, `verilog/`, `lib/` | committed views, generated (`make update`); `[[rebuilt]]` holds them equal to a fresh build |
| `char/` | the characteriser and view writers: `cells.tcl` (functions, pins, arcs), `deck.tcl` (ngspice decks, the studies' benches included), `run.tcl` (runs a session), `measure.tcl` (reads its output), `liberty.tcl` (Liberty writer), `libread.tcl` (Liberty reader; refuses non-finite numbers and repeated attributes), `compare.tcl` (two families' Liberty files side by side at each family's FO4 point), `verilog.tcl` (models with delays), `waveform.txt` (the input edge, written by the input waveform study) |
| `studies/sizing/` | the sizing study at 0.5 V (`sizing.py --help`); `path.py`, the schematic probe of the flop-adder-flop path and its ledger against the period (`path.py --help`); both have their decks written by `char/deck.tcl bench` |
| `studies/seam/` | the seam study, its mask-distance checker and the kit edge measurement |
| `studies/waveform/` | the input waveform study, which chose the characteriser's input edge |
| `block/acc8/` | the accumulator: `acc8.v` (RTL; the adder with clr is the timed module until the flops exist), `synth.tcl` (Yosys), `sta.tcl` (OpenSTA), `bench.v` (the netlist against the RTL), `timing.tcl` (report readers and the hand check), `run.tcl` (runs them for `make block`) |
| `signoff/` | `ag.limits.toml` (the locked specification), `ag.toml` (the configuration), `corners.toml` (the range corners' DRC), `pending` (what is unmet) |
| `tests/` | tcltest suite (`all.tcl`, `*.test`, `lib/`); `cases/` inputs written here, `fixtures/` tools' output taken as it was, `faults/` planted bugs, `known_misses.txt` |
| `reports/` | short study reports: characterisation, sizing, adder timing, seam, CI budget |
| `doc/design_review.rst` | the project's review table: each finding of the plan's reviews with the test or run that covers it, or its pending row |

`build/` holds every built file and is never committed, nor any GDS, extraction, log or waveform.
