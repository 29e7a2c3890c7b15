"""Mask distances neither the kit's KLayout deck nor Magic states

Usage:
  $PYTHON_EXE studies/seam/maskcheck.py [--rules FILE] GDS [TOPCELL]

Prints one line per rule "RULE LIMIT COUNT", one line per marker
"marker RULE X0 Y0 X1 Y1" (um), and last "maskcheck: N markers".
Exit status: 0 clean, 1 markers found, 2 error (a missing or unreadable
GDS, a file that is not GDS, no single top cell when none is named, a
missing top cell, or a rule missing from the rule table).

Rules (SkyWater SKY130 periphery rules; each limit from rules/sky130.tcl):

  lvtn.3a   LVTN to a gate outside LVTN
  lvtn.4b   LVTN enclosure of a gate inside LVTN (a gate that straddles
            an LVTN edge is flagged too)
  lvtn.9    LVTN to HVTP, and no overlap
  hvtp.4    HVTP to a pfet gate outside HVTP (a pfet gate that straddles
            an HVTP edge is flagged too)
  licon.15  NPC enclosure of a poly contact (a poly contact not inside NPC
            is flagged too)

Magic checks lvtn.3a, lvtn.9 and hvtp.4 only between device types, with
larger numbers (0.36, 0.74, 0.36 um); it passes drawn masks that break them.
"""

import os
import shutil
import subprocess
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
DEFAULT_RULES = os.path.join(ROOT, "rules", "sky130.tcl")

RULES = ("lvtn.3a", "lvtn.4b", "lvtn.9", "hvtp.4", "licon.15")

# Layers as GDS (layer, datatype)
LAYERS = {
    "poly": (66, 20),
    "diff": (65, 20),
    "nwell": (64, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "licon": (66, 44),
    "npc": (95, 20),
}

# How far past the limit the closest-approach probe looks (um).
PROBE = 1.0


class CheckError(Exception):
    """An input the checker cannot judge: never a pass."""


def read_rules(path=DEFAULT_RULES, names=RULES):
    """The numbers of NAMES from the rule table, through `rules::get` in
    tclsh (an unknown name is an error there, never a default)."""
    if not os.path.isfile(path):
        raise CheckError("rule table '%s' is missing" % path)
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        raise CheckError("tclsh is not on PATH (needed to read the rule table)")
    script = (
        "source [lindex $argv 0]\n"
        "foreach n [lrange $argv 1 end] { puts \"$n [rules::get $n]\" }\n"
    )
    p = subprocess.run([tclsh, "/dev/stdin", path] + list(names), input=script,
                       capture_output=True, text=True, timeout=60)
    if p.returncode != 0:
        raise CheckError("reading the rule table failed: %s" % (p.stderr.strip() or p.stdout.strip()))
    values = {}
    for line in p.stdout.splitlines():
        parts = line.split()
        if len(parts) != 2 or parts[0] not in names:
            raise CheckError("rule table: cannot parse '%s'" % line)
        try:
            v = float(parts[1])
        except ValueError:
            raise CheckError("rule table: %s is not a number: '%s'" % (parts[0], parts[1]))
        if not v > 0:
            raise CheckError("rule table: %s must be positive, is %s" % (parts[0], parts[1]))
        values[parts[0]] = v
    missing = [n for n in names if n not in values]
    if missing:
        raise CheckError("rule table: no value for %s" % ", ".join(missing))
    return values


def load(path, topname=None):
    """Read GDS; return (layout, top cell)."""
    if not os.path.isfile(path):
        raise CheckError("input GDS '%s' is missing" % path)
    with open(path, "rb") as f:
        head = f.read(4)
    # A GDS stream starts with the HEADER record: length 6, type 0x0002.
    if head != b"\x00\x06\x00\x02":
        raise CheckError("'%s' is not a GDS stream" % path)
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:  # KLayout raises RuntimeError on a bad stream
        raise CheckError("cannot read '%s': %s" % (path, e))
    if topname:
        if not ly.has_cell(topname):
            raise CheckError("'%s' has no cell '%s'" % (path, topname))
        top = ly.cell(topname)
    else:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise CheckError("'%s' has %d top cells; name one" % (path, len(tops)))
        top = tops[0]
    return ly, top


def _region(ly, top, name):
    ln, dt = LAYERS[name]
    li = ly.find_layer(ln, dt)
    if li is None:
        return db.Region()
    r = db.Region(top.begin_shapes_rec(li))
    r.merge()
    return r


def _dbu(x, dbu):
    return int(round(x / dbu))


def _sep(a, b, d):
    return a.separation_check(b, d, False, db.Metrics.Euclidian, None, None, None, False)


def _encl(a, b, d):
    return a.enclosing_check(b, d, False, db.Metrics.Euclidian, None, None, None, False)


def poly_contacts(licon, poly, diff):
    """Licon over poly and not over diff."""
    return licon.overlapping(poly).not_overlapping(diff)


def check_layout(ly, top, rules):
    """Run the checks on TOP.  Returns a dict:
      markers: {rule: [(x0, y0, x1, y1) in um, ...]}
      closest: {rule: smallest measured distance in um, or None if none
                within the limit + PROBE}
      counts:  {'gates', 'gates_in_lvtn', 'pfet_gates', 'lvtn', 'hvtp',
                'poly_contacts'}
    """
    # Merge each mask over the whole flattened hierarchy, so that shapes of
    # neighbouring cells are measured against each other.
    dbu = ly.dbu
    poly = _region(ly, top, "poly")
    diff = _region(ly, top, "diff")
    nwell = _region(ly, top, "nwell")
    lvtn = _region(ly, top, "lvtn")
    hvtp = _region(ly, top, "hvtp")
    licon = _region(ly, top, "licon")
    npc = _region(ly, top, "npc")

    # Find gates (poly over diff) and pfet gates (gates inside nwell)
    gates = (poly & diff)
    gates.merge()
    g_in = gates.inside(lvtn)
    g_out = gates.outside(lvtn)
    g_cross = (gates - g_in) - g_out
    pgates = gates.inside(nwell)
    p_out = pgates.outside(hvtp)
    p_cross = (pgates - pgates.inside(hvtp)) - p_out
    pc = poly_contacts(licon, poly, diff)

    d = {n: _dbu(rules[n], dbu) for n in RULES}
    probe = {n: d[n] + _dbu(PROBE, dbu) for n in RULES}

    def ep_boxes(eps):
        return [ep.bbox() for ep in eps.each()]

    def poly_boxes(reg):
        return [p.bbox() for p in reg.each()]

    found = {n: [] for n in RULES}
    found["lvtn.3a"] += ep_boxes(_sep(lvtn, g_out, d["lvtn.3a"]))
    # A gate outside LVTN that touches it is at distance 0.
    found["lvtn.3a"] += poly_boxes(g_out.interacting(lvtn))
    found["lvtn.4b"] += ep_boxes(_encl(lvtn, g_in, d["lvtn.4b"]))
    found["lvtn.4b"] += poly_boxes(g_cross)
    found["lvtn.9"] += ep_boxes(_sep(lvtn, hvtp, d["lvtn.9"]))
    found["lvtn.9"] += poly_boxes(lvtn & hvtp)
    found["lvtn.9"] += poly_boxes(lvtn.interacting(hvtp) - lvtn.overlapping(hvtp))
    found["hvtp.4"] += ep_boxes(_sep(hvtp, p_out, d["hvtp.4"]))
    found["hvtp.4"] += poly_boxes(p_out.interacting(hvtp))
    found["hvtp.4"] += poly_boxes(p_cross)
    found["licon.15"] += ep_boxes(_encl(npc, pc, d["licon.15"]))
    # A poly contact outside NPC or across its edge is not enclosed at all.
    found["licon.15"] += poly_boxes(pc.not_inside(npc))

    # Closest approach within limit + PROBE, for the margins.
    def mind(eps):
        ds = [ep.distance() for ep in eps.each()]
        return min(ds) * dbu if ds else None

    closest = {
        "lvtn.3a": mind(_sep(lvtn, g_out, probe["lvtn.3a"])),
        "lvtn.4b": mind(_encl(lvtn, g_in, probe["lvtn.4b"])),
        "lvtn.9": mind(_sep(lvtn, hvtp, probe["lvtn.9"])),
        "hvtp.4": mind(_sep(hvtp, p_out, probe["hvtp.4"])),
        "licon.15": mind(_encl(npc, pc, probe["licon.15"])),
    }
    markers = {n: [(b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)
                   for b in found[n]] for n in RULES}
    counts = {
        "gates": gates.count(),
        "gates_in_lvtn": g_in.count(),
        "pfet_gates": pgates.count(),
        "lvtn": lvtn.count(),
        "hvtp": hvtp.count(),
        "poly_contacts": pc.count(),
    }
    return {"markers": markers, "closest": closest, "counts": counts}


def check_file(path, topname=None, rules_path=DEFAULT_RULES):
    rules = read_rules(rules_path)
    ly, top = load(path, topname)
    res = check_layout(ly, top, rules)
    res["rules"] = rules
    res["top"] = top.name
    return res


def main(argv):
    args = list(argv[1:])
    rules_path = DEFAULT_RULES
    if len(args) >= 2 and args[0] == "--rules":
        rules_path = args[1]
        args = args[2:]
    if len(args) not in (1, 2):
        sys.stderr.write("usage: maskcheck.py [--rules FILE] GDS [TOPCELL]\n")
        return 2
    try:
        res = check_file(args[0], args[1] if len(args) == 2 else None, rules_path)
    except CheckError as e:
        print("maskcheck: error: %s" % e)
        return 2
    total = 0
    for n in RULES:
        m = res["markers"][n]
        total += len(m)
        print("%s %g %d" % (n, res["rules"][n], len(m)))
    for n in RULES:
        for b in res["markers"][n]:
            print("marker %s %.3f %.3f %.3f %.3f" % ((n,) + b))
    print("maskcheck: %d markers" % total)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
