#!/usr/bin/env bash
# Range corners

set -euo pipefail

die() { echo "corners.sh: $*" >&2; exit 1; }

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cells="ag_inv_1 ag_nand2_1 ag_xor2_1"

# One variant a line: its name, then each cell's sizes as
# CELL:KEY=VALUE,KEY=VALUE
variants="
corner1 ag_inv_1:nn=1,np=1 ag_nand2_1:nn=1,np=1 ag_xor2_1:np_mid=1,np_side=1,np_out=1
corner2 ag_inv_1:nn=1,np=4 ag_nand2_1:nn=1,np=3 ag_xor2_1:np_mid=3,np_side=1,np_out=1
corner3 ag_inv_1:nn=2,np=1 ag_nand2_1:nn=2,np=1 ag_xor2_1:np_mid=1,np_side=3,np_out=1
corner4 ag_inv_1:nn=2,np=4 ag_nand2_1:nn=2,np=3 ag_xor2_1:np_mid=1,np_side=1,np_out=3
corner5 ag_inv_1:nn=1,np=1 ag_nand2_1:nn=1,np=1 ag_xor2_1:np_mid=3,np_side=3,np_out=1
corner6 ag_inv_1:nn=1,np=4 ag_nand2_1:nn=1,np=3 ag_xor2_1:np_mid=3,np_side=1,np_out=3
corner7 ag_inv_1:nn=2,np=1 ag_nand2_1:nn=2,np=1 ag_xor2_1:np_mid=1,np_side=3,np_out=3
corner8 ag_inv_1:nn=2,np=4 ag_nand2_1:nn=2,np=3 ag_xor2_1:np_mid=3,np_side=3,np_out=3
"

# Print the sizes of VARIANT's CELL as KEY=VALUE,...
sizes_of() {
    local line
    line=$(awk -v v="$1" '$1 == v' <<<"$variants")
    [ -n "$line" ] || die "no variant '$1' (bash scripts/corners.sh list)"
    tr ' ' '\n' <<<"$line" | sed -n "s/^$2://p"
}

# Draw CELL at SIZES into OUT: copy rules/, layout/ and cells/CELL/ into
# OUT/source/CELL, set each size.CELL.KEY of the copied rule table, and run
# the copied cell script in Magic
draw_cell() {
    local cell=$1 sizes=$2 out=$3
    local source=$out/source/$cell
    local table=$source/rules/sky130.tcl
    local log=$out/log/$cell.magic.log
    rm -rf "$source"
    mkdir -p "$source/cells" "$out/log"
    cp -r "$root/rules" "$root/layout" "$source/"
    cp -r "$root/cells/$cell" "$source/cells/"
    local pair key value
    for pair in ${sizes//,/ }; do
        key=${pair%%=*}
        value=${pair#*=}
        [ "$(grep -cE "^\s*size\.$cell\.$key\s" "$table")" -eq 1 ] ||
            die "the rule table has no single size.$cell.$key"
        sed -i -E "s/^(\s*size\.$cell\.$key\s+)\S+/\1$value/" "$table"
    done
    rm -f "$out/gds/$cell.gds" "$out/lef/$cell.lef"
    # Magic exits 0 even when the script stops on an error, so look for the
    # writer's last line as well
    local rc=0
    magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
        "$source/cells/$cell/$cell.tcl" "$out" </dev/null >"$log" 2>&1 || rc=$?
    if [ "$rc" -ne 0 ] || ! grep -qx "written: $cell" "$log"; then
        tail -20 "$log" >&2
        die "$cell at $sizes: the layout script did not finish (Magic exit $rc); log $log"
    fi
    [ -s "$out/gds/$cell.gds" ] || die "$cell at $sizes: Magic wrote no GDS"
    [ -s "$out/lef/$cell.lef" ] || die "$cell at $sizes: Magic wrote no LEF"
}

# Judge the signoff run NAME (corners-VARIANT) by its printed lines OUT and
# its report JSON: the last line and the report's verdict must be SIGNOFF
# PARTIAL for NAME, and the report's drc check must have passed on each
# cell, judged on the variant's GDS
verdict() {
    local name=$1 out=$2 json=$3
    [ -s "$out" ] || die "$name: no signoff output $out"
    [ -s "$json" ] || die "$name: no report $json"
    local last
    last=$(tail -n 1 "$out")
    case "$last" in
        "SIGNOFF PARTIAL $name "*) ;;
        *) die "$name: signoff's last line is not SIGNOFF PARTIAL $name: $last" ;;
    esac
    python3 - "$name" "$json" $cells <<'PY' || die "$name: drc did not pass"
import json, sys
name, path, cells = sys.argv[1], sys.argv[2], sys.argv[3:]
variant = name.split("-", 1)[-1]

def fail(why):
    print(f"corners.sh: {path}: {why}", file=sys.stderr)
    sys.exit(1)

try:
    with open(path) as f:
        report = json.load(f)
    if report["name"] != name:
        fail(f"the report is of {report['name']}, not {name}")
    if report["verdict"] != "PARTIAL":
        fail(f"the report's verdict is {report['verdict']}, not PARTIAL")
    drc = report["checks"]["drc"]
    if drc["status"] != "pass":
        fail(f"drc is {drc['status']}")
    for item in drc["items"]:
        if item["status"] != "pass":
            fail(f"drc is {item['status']} on {item['name']}: {item['text']}")
    judged = [item["name"] for item in drc["items"]]
    if sorted(judged) != sorted(cells):
        fail(f"drc judged {' '.join(judged) or 'nothing'}, not {' '.join(cells)}")
    for cell in cells:
        gds = f"build/corners/{variant}/gds/{cell}.gds"
        if gds not in report["inputs"]:
            fail(f"{gds} is not among the report's inputs")
except (OSError, ValueError) as e:
    fail(f"not readable as JSON ({e})")
except KeyError as e:
    fail(f"no {e} where a signoff report has it")
except (TypeError, AttributeError) as e:
    fail(f"not in the form of a signoff report ({e})")
PY
}

usage="usage: scripts/corners.sh list | draw VARIANT | check VARIANT | verdict NAME OUT JSON"
[ $# -ge 1 ] || die "$usage"
case "$1" in
    list)
        [ $# -eq 1 ] || die "$usage"
        awk 'NF { print $1 }' <<<"$variants"
        ;;
    draw)
        [ $# -eq 2 ] || die "$usage"
        variant=$2
        sizes_of "$variant" ag_inv_1 >/dev/null
        [ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
        [ -f "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" ] ||
            die "no sky130A.magicrc under PDK_ROOT=$PDK_ROOT"
        command -v magic >/dev/null || die "magic not found"
        out=$root/build/corners/$variant
        for cell in $cells; do
            sizes=$(sizes_of "$variant" "$cell")
            [ -n "$sizes" ] || die "variant $variant gives no sizes for $cell"
            draw_cell "$cell" "$sizes" "$out"
            echo "corners: $variant: $cell at ${sizes//,/ } drawn"
        done
        ;;
    check)
        [ $# -eq 2 ] || die "$usage"
        variant=$2
        sizes_of "$variant" ag_inv_1 >/dev/null
        command -v signoff >/dev/null || die "signoff not found"
        command -v python3 >/dev/null || die "python3 not found"
        out=$root/build/corners/$variant
        [ -d "$out/gds" ] || die "$variant is not drawn (bash scripts/corners.sh draw $variant)"
        cd "$root"
        report=build/signoff/corners-$variant/report.json
        # Remove the last run's report, which a run that stops before
        # emptying its folder would leave to be read
        rm -f "$report"
        rc=0
        signoff run signoff/corners.toml -D "variant=$variant" --only drc >"$out/signoff.out" 2>&1 || rc=$?
        cat "$out/signoff.out"
        verdict "corners-$variant" "$out/signoff.out" "$report"
        [ "$rc" -eq 0 ] || die "corners-$variant: signoff exit $rc"
        echo "corners: $variant: drc passed on $cells"
        ;;
    verdict)
        [ $# -eq 4 ] || die "$usage"
        verdict "$2" "$3" "$4"
        echo "corners: $2: drc passed on $cells"
        ;;
    *)
        die "$usage"
        ;;
esac
