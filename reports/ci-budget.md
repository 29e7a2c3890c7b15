# CI budget

Wall times of `.ci/run` on a clean clone of commit 94a0323 (`git clone` into a fresh folder, then
`CI=true HOME=$(mktemp -d) bash .ci/run`), on this machine with its 8 cores, and the same run held to
2 cores by `taskset -c 0,1` (so `nproc` and `make -j` see 2). Each step's time comes from the start
times that `.ci/run` prints; totals and CPU time from `/usr/bin/time` around the whole run.

| step | 8 cores | 2 cores |
|---|---|---|
| install (tools present: nothing to install) | 1 s | 0 s |
| `make test` (tcltest, 230 tests) | 72 s | 81 s |
| build from source (`make cells views`: Magic, xschem, Verilog writer) | 1 s | 1 s |
| seam study (`make seam`: 480 checkerboards, the kit pair, the mask checker) | 55 s | 175 s |
| `signoff run signoff/ag.toml`, whole, with its one fault | 29 s | 36 s |
| total | 158 s | 294 s |
| CPU time of the whole run (user and system) | 8.2 CPU-minutes | 8.0 CPU-minutes |

Not in CI: the sizing study, its extracted run and the path probe; the sizing report gives their CPU
time. Not measured yet: the characterisation, the block and its error test, and the Vmin bench, whose
budgets in the architecture (60 CPU-minutes, 5 minutes, 10 CPU-minutes, 10 CPU-minutes a corner) are the
bulk of the 45-minute target; they are on the pending list.
