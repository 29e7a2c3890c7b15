# tests/cases

Inputs written for the test suite (nothing here is taken from elsewhere).

| file | used by | what it is |
| --- | --- | --- |
| `deck_garbled.drc` | rules.test | a few KLayout DRC deck lines in the kit deck's message form; poly.1a's message has lost its number, so the rule comparison must refuse the deck |
| `ag_trunc.sch` | cdl.test | an xschem inverter schematic cut short inside the nfet's attributes; xschem still writes a netlist from it (and exits 10), so `scripts/xschem_cdl.sh` must fail on xschem's status |
| `lef_off_track.lef` | lef.test | a cell whose output pin's li1 stops 0.005 um short of every li1 track crossing |
| `lef_truncated.lef` | lef.test | a LEF cut short inside a PORT |
| `lef_garbled.lef` | lef.test | a LEF with a word (`O.385`) for a coordinate |
| `lef_mismatched_end.lef` | lef.test | a PIN closed by another pin's name |
| `seam/gen_cases.py` | seam.test | writes GDS cases for `studies/seam/maskcheck.py` into a temporary folder: for lvtn.3a, lvtn.4b, lvtn.9, hvtp.4 and licon.15 one exactly at the limit and one 0.005 um past it, a few at distance zero, overlapping or straddling, a poly contact with no NPC, a diffusion contact outside NPC, and inputs that are not GDS |
| `runner/sample.test`, `runner/broken.test`, `runner/band.test`, `runner/nan_figure.test` | runner.test | a test file with one passing and one skipped test, one that stops on an error before its end, and skipped tests that report a figure (14.3) and a garbled one (nan) for a listed miss's band, run by a copy of `tests/all.tcl` |
| `char/` | liberty.test, verilog.test, char.test | characterisation data and Liberty cases; `char/README.md` lists them |
| `waveform/offline.tcl` | waveform.test | a stand-in for ngspice under the input waveform study: it answers each echo line of the study's decks with the figures of synthetic edges (a rising and a falling shape, delays set against the committed Liberty) and, run as a main script, runs the study's own main script with it; its settings drop, change or add lines and stretch edges |
| `block/` | block.test | netlists and limits files for the adder's readers; `block/README.md` lists them |
| `chain/` | chain.test | the chain bench's seed listing, a short chain and hand-written echo lines of its deck; `chain/README.md` lists them |
| `sizing_bench.spec`, `sizing_bench_cells.sp` | sizing.test | a hand-written bench spec (one inverter chain under FO4 with its energy source, a pin probe, an AC probe, runs m and q) and its one-inverter netlist; sizing.test renders it with `char/deck.tcl bench`, checks it against hand-written lines and changes one line of it for each refused case |
| `power/` | power.test | ag_inv_1 data at tt and ss with delay-equivalent figures set by hand at 0.85 of charge over swing; `power/README.md` lists them |
| `flop/` | flop.test | a setup run's ngspice measure block; `flop/README.md` describes it |
| `char_flop/` | char_flop.test | ag_dfxtp_1's session lines, scale file and data file at tt from one run on the schematic's CDL, and a stand-in LEF; `char_flop/README.md` lists them |
