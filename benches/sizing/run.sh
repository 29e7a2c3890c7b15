#!/usr/bin/env bash
# Sizing study

# Run every candidate of reports/sizing.md, one ngspice run a folder under
# build/sizing/, and print the report's tables (also written to
# build/sizing/summary.md).  Extra arguments go to sizing.py.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root"
: "${PDK_ROOT:?PDK_ROOT must point at the open_pdks install holding sky130A}"
: "${PYTHON_EXE:?PYTHON_EXE must name the Python that runs the study}"
command -v ngspice >/dev/null || { echo "run.sh: ngspice not found" >&2; exit 1; }
rm -rf build/sizing
mkdir -p build/sizing
exec "$PYTHON_EXE" benches/sizing/sizing.py --build build/sizing "$@"
