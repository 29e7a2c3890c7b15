#!/usr/bin/env bash
# Sizing study
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root"
start=$(date +%s)
step() { printf '== %s (%ds)\n' "$1" "$(( $(date +%s) - start ))"; }
: "${PDK_ROOT:?PDK_ROOT must point at the open_pdks install holding sky130A}"
: "${PYTHON_EXE:?PYTHON_EXE must name the Python that runs the study}"
command -v ngspice >/dev/null || { echo "run.sh: ngspice not found" >&2; exit 1; }
command -v tclsh >/dev/null || { echo "run.sh: tclsh not found" >&2; exit 1; }
command -v signoff >/dev/null || { echo "run.sh: signoff not found" >&2; exit 1; }

# Take the mode from the first argument: study (`make sizing`) or
# extracted (`make sizing-extracted`); pass the rest to sizing.py
mode=study
if [ "${1:-}" = extracted ]; then mode=extracted; shift; fi

# Extract the drawn cells of build/gds into build/extracted
step "extract"
for cell in ag_inv_1 ag_nand2_1 ag_xor2_1; do
    [ -s "build/gds/$cell.gds" ] || { echo "run.sh: build/gds/$cell.gds missing (make cells)" >&2; exit 1; }
    signoff extract signoff/ag.toml "$cell"
done

# Run the study into build/sizing or the extracted bench into build/sizing_extracted
step "$mode"
if [ "$mode" = study ]; then
    out=build/sizing
    args=(study --netlists build/extracted)
else
    out=build/sizing_extracted
    args=(extracted build/extracted)
fi
rm -rf "$out"
mkdir -p "$out"
rc=0
"$PYTHON_EXE" studies/sizing/sizing.py "${args[@]}" --build "$out" "$@" || rc=$?

# Sum the CPU time of every process this script started; `times` runs in
# this shell, since in a pipe it would time only the pipe's subshell
times > "$out/times"
cpu=$(tail -n 1 "$out/times" | awk '{ split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.1f", (u[1] * 60 + u[2] + s[1] * 60 + s[2]) / 60 }')
step "make sizing ($mode): ${cpu} CPU-minutes in all, exit ${rc}"
exit "$rc"
