# CI budget

Wall and CPU times of `.ci/run` on a clean clone (`git clone` into a fresh folder with a copy of `shared/`
beside it, then `CI=true HOME=$(mktemp -d) bash .ci/run`), on this machine with its 8 cores, and the same run
held to 2 cores by `taskset -c 0,1` (so `nproc` and `make -j` see 2). Each step's start time and the CPU
seconds so far are the lines `.ci/run` prints; the totals come from `/usr/bin/time` around the whole run. The
8-core run is of commit 77022b6, the 2-core run of 5bf704d, which differs from it only in the CPU lines that
`.ci/run` prints.

| step | 8 cores, wall | 8 cores, CPU | 2 cores, wall |
|---|---|---|---|
| install (tools present: nothing to install) | 0 s | 0 s | 1 s |
| `make test` (tcltest, 473 tests) | 156 s | 163 s | 151 s |
| build from source (`make cells views`: Magic, xschem, Verilog writer) | 1 s | 3 s | 2 s |
| range corners (`make corners`: eight variants, `signoff --only drc`) | 13 s | 98 s | 60 s |
| extract and characterise (`make extract`, `make -j char`) | 112 s | 301 s | 166 s |
| seam study (`make seam`) | 45 s | 295 s | 172 s |
| `signoff run signoff/ag.toml`, whole, with its one fault | 28 s | 65 s | 41 s |
| total | 355 s | 925 s (15.4 CPU-minutes) | 593 s |

`make test` takes the same wall time on 2 cores as on 8: its files run one after another, and its longest
waits are single-threaded ngspice and Magic runs.

## At be6b96a: the chain, kit, adder and pin-load changes

The same measure on a clean clone of be6b96a, 8 cores, while one sizing run of the flop study shared the
machine (so the wall times are an upper bound; the CPU seconds are the run's own):

| step | wall | CPU | what grew |
|---|---|---|---|
| `make test` (612 tests) | 269 s | 280 s | the chain test (draws and extracts the three cells, runs one chain at tt), the kit test (one kit scale run at ss), the net energy tests (power-6 to power-9) |
| block: synthesis and timing of the adder (`make block`) | 2 s | 2 s | new |
| build from source and range corners | 26 s | 113 s | |
| extract and characterise | 145 s | 395 s | each cell and corner now runs a second session, the pin-load bench: 8.5 to 30.3 CPU-seconds of it (28% of the characterisation) |
| seam study | 70 s | 326 s | |
| `signoff run`, whole | 32 s | 63 s | |
| total | 544 s | 1178 s (19.6 CPU-minutes) | |

## Characterisation by cell and corner

CPU seconds of each ngspice session in the 8-core run, as `char/run.tcl` prints them; the scale run is the
first session of each corner, and time points are the same at both corners by design:

| session | tt CPU s | ss CPU s | time points (tt, ss) | transistors |
|---|---|---|---|---|
| scale (`ag_inv_1` FO4) | 9.8 | 9.7 | 4,035, 4,032 | 5 a stage |
| `ag_inv_1` (1 arc) | 13.5 | 13.5 | 95,502, 95,401 | 5 |
| `ag_nand2_1` (2 arcs) | 25.4 | 24.2 | 191,607, 191,356 | 10 |
| `ag_xor2_1` (4 arcs) | 97.9 | 100.8 | 388,130, 387,641 | 26 |
| total | 146.6 | 148.2 | 4.9 CPU-minutes for both corners | |

A session costs a fixed part for loading the models and a part for each accepted time point and transistor
of the extracted netlist. Fitted to the nand2 and xor2 sessions: 7.3 s, and 9.1 us per time point and
transistor; the inverter then comes to 11.7 s against 13.5 s measured. A transient of 49 grid points comes to
about 1,980 time points, so it costs about 0.018 s a transistor.

## Projection to every cell of the plan

Per corner, from that fit. The transistor counts of the cells not drawn are estimates (the flops' from the
architecture's probe, about 105 fingers for the flop with Q and Q_N); a combinational arc and side state is 49
transients; a flop's CLK-to-Q group is 49 transients of two captures each; its setup and hold are 3 x 3 grids
of two D edges with 8 bisection steps each (288 transients), each taken as half a combinational transient, as
it holds one clock edge where a combinational one holds two input edges.

| cells | transistors | transients | projected CPU s a corner |
|---|---|---|---|
| scale run, `ag_inv_1`, `ag_nand2_1`, `ag_xor2_1` (measured) | 5, 10, 26 | | 147 |
| `ag_inv_4`, `ag_buf_2`, `ag_nor2_1`, `ag_conb_1` | 20, 15, 10, 4 | 49, 49, 98, leakage only | 78 |
| `ag_a21oi_1`, `ag_or4_1` | 12, 18 | 245, 196 | 131 |
| `ag_dfxtp_1` | 90 | 49 + 144 | 321 |
| `ag_edfxtp_1` | 150 | 49 + 49 (ERR) + 144 | 663 |
| `ag_tdl_1` | 80 | 49 + 49 (ERR) + 144 | 357 |
| twelve cells | | | 1,697 (28 CPU-minutes) |
| `ag_o21ai_1`, `ag_a22oi_1` | 12, 16 | 245, 588 | 237 |
| `ag_dfxbp_1` | 105 | 49 + 144 | 373 |
| fifteen cells | | | 2,307 (38 CPU-minutes) |

Both corners: 57 CPU-minutes for the twelve cells and 77 for fifteen, against the 60 CPU-minutes the
architecture allows the characterisation, so fifteen cells are 17 CPU-minutes over it. The longest session,
`ag_edfxtp_1` at ss, comes to about 11 minutes against 8.

The flop's first characterisation, on its schematic netlist (`tclsh char/run.tcl cell ag_dfxtp_1` at 4bf93df,
"Characterisation at 0.5 V", section "ag_dfxtp_1 on its schematic netlist"), took 890 CPU-seconds a corner
against the 321 projected above: its setup, hold and wrong-value searches are 72 bisections of nine sessions,
808 CPU-seconds of it. Were the other sequential cells (`ag_edfxtp_1`, `ag_tdl_1`, `ag_dfxbp_1`) to cost
alike, 2.8 times their projection, the characterisation would grow by about 100 CPU-minutes over the ledger
below; the ledger keeps the projection until the flops' benches are cut to size.

## The ledger of a whole CI run

| row | CPU-minutes | basis |
|---|---|---|
| `make test` | 4.7 | measured at be6b96a |
| build and range corners, fifteen cells | 8 | 1.7 measured for three cells, times five |
| seam study, fifteen cells | 25 | 4.9 measured for three cells, times five: its arrays grow with the cells |
| characterisation, fifteen cells, two corners | 83 | projected above, plus a pin-load session for each cell and corner (about 6 CPU-minutes: 9 to 30 CPU-seconds a session for the three cells measured) |
| `signoff run` with its re-simulation and faults, fifteen cells | 5 | 1.1 measured for three cells, times five |
| block: synthesis, place, route, merge, extraction | 5 | architecture's budget; synthesis and timing alone measured at 2 CPU-seconds |
| block error test at ss, two transients | 10 | architecture's budget, not built |
| the cut-clock fault, its transient only | 5 | half the block error test, not built |
| Vmin bench, two corners | 10 | architecture's budget, not built |
| total | 156 | against 90: 66 CPU-minutes over |

On 2 cores that is at least 78 minutes of work, over the 60-minute limit; on 8 cores at least 20 minutes if the
steps keep the cores busy. The overrun is on the pending list (`agtrip:cpu_ledger`). The largest rows are the
flops' characterisation and the seam study, whose arrays grow with every cell.

Not in CI: the sizing study, its extracted run and the path probe (the sizing report gives their CPU time), and
the input waveform study (234.9 CPU-seconds, `tclsh studies/waveform/waveform.tcl` at 01a3abb).
