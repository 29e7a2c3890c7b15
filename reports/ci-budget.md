# CI budget

Wall times of `.ci/run` on a clean clone (`git clone` into a fresh folder, then
`CI=true HOME=$(mktemp -d) bash .ci/run`), on this machine with its 8 cores, and the same run held to
2 cores by `taskset -c 0,1` (so `nproc` and `make -j` see 2). Each step's time comes from the start
times that `.ci/run` prints; totals and CPU time from `/usr/bin/time` around the whole run. The 8-core run
is of commit 7595ba2, the 2-core run of 37a9957; the two differ only in a refactor of the reader that
leaves the Liberty files byte for byte the same.

| step | 8 cores | 2 cores |
|---|---|---|
| install (tools present: nothing to install) | 0 s | 1 s |
| `make test` (tcltest, 353 tests) | 110 s | 116 s |
| build from source (`make cells views`: Magic, xschem, Verilog writer) | 1 s | 1 s |
| extract and characterise (`make extract`, `make -j char`) | 120 s | 144 s |
| seam study (`make seam`) | 67 s | 145 s |
| `signoff run signoff/ag.toml`, whole, with its one fault | 27 s | 26 s |
| total | 325 s | 433 s |
| CPU time of the whole run (user and system) | 15.6 CPU-minutes | 12.2 CPU-minutes |

On 8 cores the parallel sessions slow each other, so the same work counts more CPU time there than on 2.

## Characterisation by cell and corner

CPU seconds of each ngspice session in the 8-core run, as `char/run.tcl` prints them (eight sessions share
the cores, so each is a little slower than alone); time points are the same at both corners by design:

| session | tt CPU s | ss CPU s | time points (tt, ss) |
|---|---|---|---|
| scale (`ag_inv_1` FO4) | 11.0 | 10.7 | 4,035, 4,032 |
| `ag_inv_1` (1 arc) | 17.0 | 15.5 | 95,304, 95,226 |
| `ag_nand2_1` (2 arcs) | 29.4 | 29.6 | 191,546, 191,253 |
| `ag_xor2_1` (4 arcs) | 106.9 | 107.1 | 387,845, 387,425 |
| total | 164.3 | 162.9 | 5.5 CPU-minutes for both corners |

`signoff`'s re-simulation of the models (`signoff run --only logic,arcs,liberty` alone, both corners): 5.1 s
wall, 0.35 CPU-minutes.

## Projection to every cell of the plan

A session costs about 7 CPU-seconds to load the models and then a share per arc and side state (49 grid points,
two edges each): about 8 s for a cell of up to ten devices, 13 s up to twenty, 19 s for `ag_xor2_1`'s 26, and
twice that for the flops' larger netlists. A flop adds its CLK-to-Q arcs and, per constraint, a 3 x 3 grid of
two D edges with 8 bisection steps (288 short transients for setup and hold). Per corner:

| cells | arcs and side states | projected CPU s a corner |
|---|---|---|
| `ag_inv_1`, `ag_nand2_1`, `ag_xor2_1` (measured) | 7 | 120 |
| `ag_inv_4`, `ag_buf_2`, `ag_nor2_1`, `ag_conb_1` | 4, and leakage only for `ag_conb_1` | 60 |
| `ag_a21oi_1`, `ag_or4_1` | 5, 4 | 115 |
| `ag_dfxtp_1` | CLK-to-Q and setup and hold | 150 |
| `ag_edfxtp_1` | CLK-to-Q, CLK-to-ERR and setup and hold | 320 |
| `ag_tdl_1` | CLK-to-Q, ERR and setup and hold | 200 |
| twelve cells | | 965 (16 CPU-minutes) |
| `ag_o21ai_1`, `ag_a22oi_1`, `ag_dfxbp_1` (the ledger's cells) | 5, 12, two Q outputs | 365 |
| fifteen cells | | 1330 (22 CPU-minutes) |

Both corners: 32 CPU-minutes for the twelve cells and 44 for fifteen, against the 60 CPU-minutes the
architecture allows the characterisation; the longest session, `ag_edfxtp_1` at ss, about 5.5 minutes against 8.

## The ledger of a whole CI run

| row | CPU-minutes | basis |
|---|---|---|
| tests, build and seam study | 9 | the 8-core run less the characterisation and sign-off |
| characterisation, fifteen cells, two corners | 44 | projected above |
| `signoff run` with its re-simulation and faults | 4 | 1.1 measured whole for three cells, 0.35 of it the re-simulation; that share scaled by arcs |
| block: synthesis, place, route, merge, extraction | 5 | architecture's budget, not built |
| block error test at ss, two transients | 10 | architecture's budget, not built |
| the cut-clock fault, its transient only | 5 | half the block error test, not built |
| Vmin bench, two corners | 10 | architecture's budget, not built |
| total | 87 | against 90 |

On 2 cores that is about 44 minutes of work, under the 60-minute limit if the steps keep both cores busy;
the characterisation does (its sessions run in parallel, longest first), the block's steps may not. The rows
not built are on the pending list (`agtrip:cpu_ledger`).

Not in CI: the sizing study, its extracted run and the path probe (the sizing report gives their CPU time), and
the input waveform study (233.5 CPU-seconds, `make waveform`).
