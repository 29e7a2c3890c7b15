#!/usr/bin/env bash
# Committed views from a build

# Usage: scripts/update.sh BUILD CELL ...
# Read every built view back first and copy nothing when one fails: a
# garbled Liberty must never reach lib/, nor a Verilog model written from it
set -euo pipefail

die() { echo "update: $*" >&2; exit 1; }

[ $# -ge 2 ] || die "usage: scripts/update.sh BUILD CELL ..."
build=$1
shift
cells=("$@")
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

# Read each corner's Liberty back by writing every model from it
libs=("$build"/lib/ag_*.lib)
[ -f "${libs[0]}" ] || die "no Liberty in $build/lib"
scratch="$build/update"
rm -rf "$scratch"
for lib in "${libs[@]}"; do
    corner=$(basename "$lib" .lib)
    echo "update: reading $lib"
    tclsh char/verilog.tcl -lib "$lib" "$scratch/$corner" "${cells[@]}" >/dev/null \
        || die "$lib does not read back; nothing copied"
done
ss="$scratch/ag_ss_025C_0v50"
[ -d "$ss" ] || die "no ss Liberty in $build/lib; nothing copied"

# Check that each cell's CDL and LEF name it
for cell in "${cells[@]}"; do
    cdl="$build/cdl/$cell.cdl"
    lef="$build/lef/$cell.lef"
    grep -qi "^\.subckt $cell " "$cdl" 2>/dev/null || die "$cdl has no .subckt $cell; nothing copied"
    grep -q "^MACRO $cell\$" "$lef" 2>/dev/null || die "$lef has no MACRO $cell; nothing copied"
    grep -q "^END LIBRARY" "$lef" || die "$lef is cut short; nothing copied"
    [ -s "$ss/$cell.v" ] || die "no Verilog model of $cell from the ss Liberty; nothing copied"
done

# Copy the views
mkdir -p lib cdl lef verilog
cp "${libs[@]}" lib/
for cell in "${cells[@]}"; do
    cp "$build/cdl/$cell.cdl" cdl/
    cp "$build/lef/$cell.lef" lef/
    cp "$ss/$cell.v" verilog/
done
echo "update: copied ${#libs[@]} Liberty files and the CDL, LEF and Verilog of ${#cells[@]} cells"
