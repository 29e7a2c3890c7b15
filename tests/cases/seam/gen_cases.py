"""GDS cases for maskcheck

Usage:
  $PYTHON_EXE tests/cases/seam/gen_cases.py OUTDIR

Prints one line per case "NAME RULE EXPECT FILE".  EXPECT is "flag" (that
rule must report a marker, exit status 1), "clean" (no marker at all, exit
status 0) or "error" (exit status 2).
"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
sys.dont_write_bytecode = True  # no __pycache__ in the source tree
sys.path.insert(0, os.path.join(ROOT, "studies", "seam"))

import klayout.db as db  # noqa: E402
import maskcheck  # noqa: E402

L = {k: v for k, v in maskcheck.LAYERS.items()}
STEP = 5  # dbu: 0.005 um, the manufacturing grid


def write(path, rects):
    """RECTS: [(layer name, x0, y0, x1, y1) in dbu]; top cell CASE."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("CASE")
    for name, x0, y0, x1, y1 in rects:
        top.shapes(ly.layer(*L[name])).insert(db.Box(x0, y0, x1, y1))
    ly.write(path)


def gate(x, y0=200, y1=800, length=150, width_sd=450):
    """A transistor whose gate's left edge is at X: poly crossing diff."""
    return [("poly", x, y0 - 300, x + length, y1 + 300),
            ("diff", x, y0, x + length + width_sd, y1)]


def contact(x, y, size=170):
    """A licon square with its lower left corner at X, Y."""
    return [("licon", x, y, x + size, y + size)]


def cases(lim):
    # Read each limit from the rule table, so the cases follow the table
    d = {k: int(round(v * 1000)) for k, v in lim.items()}
    out = []
    # Put one case exactly at each limit (clean) and one 0.005 um past it
    for sep, tag in ((0, "at"), (-STEP, "past")):
        exp = "clean" if tag == "at" else "flag"
        # lvtn.3a: LVTN and a gate outside it, to its right.
        s = d["lvtn.3a"] + sep
        out.append(("lvtn.3a_" + tag, "lvtn.3a", exp,
                    [("lvtn", 0, 0, 1000, 1000)] + gate(1000 + s)))
        # lvtn.4b: a gate inside LVTN, its left edge S from LVTN's left edge.
        s = d["lvtn.4b"] + sep
        out.append(("lvtn.4b_" + tag, "lvtn.4b", exp,
                    [("lvtn", 0, -500, 2000, 1500)] + gate(s)))
        # lvtn.9: LVTN and HVTP side by side.
        s = d["lvtn.9"] + sep
        out.append(("lvtn.9_" + tag, "lvtn.9", exp,
                    [("lvtn", 0, 0, 1000, 1000), ("hvtp", 1000 + s, 0, 2000 + s, 1000)]))
        # hvtp.4: HVTP and a pfet gate (inside nwell) outside it.
        s = d["hvtp.4"] + sep
        out.append(("hvtp.4_" + tag, "hvtp.4", exp,
                    [("nwell", -2000, -2000, 4000, 3000), ("hvtp", 0, 0, 1000, 1000)]
                    + gate(1000 + s)))
        # licon.15: a poly contact, NPC S beyond its left edge, wide elsewhere.
        s = d["licon.15"] + sep
        out.append(("licon.15_" + tag, "licon.15", exp,
                    [("poly", 0, 0, 1000, 1000), ("npc", 500 - s, -500, 1500, 1500)]
                    + contact(500, 400)))
    # Distance zero and overlap.
    out.append(("lvtn.9_touch", "lvtn.9", "flag",
                [("lvtn", 0, 0, 1000, 1000), ("hvtp", 1000, 0, 2000, 1000)]))
    out.append(("lvtn.9_overlap", "lvtn.9", "flag",
                [("lvtn", 0, 0, 1000, 1000), ("hvtp", 900, 0, 2000, 1000)]))
    out.append(("lvtn.3a_touch", "lvtn.3a", "flag",
                [("lvtn", 0, 0, 1000, 1000)] + gate(1000)))
    # A gate straddling LVTN's edge is neither inside nor outside.
    out.append(("lvtn.4b_straddle", "lvtn.4b", "flag",
                [("lvtn", 0, -500, 2000, 1500)] + gate(1950)))
    # hvtp.4 concerns pfet gates only: an nfet gate (no nwell) past the limit.
    out.append(("hvtp.4_nfet", "hvtp.4", "clean",
                [("hvtp", 0, 0, 1000, 1000)] + gate(1000 + d["hvtp.4"] - STEP)))
    # The same at a corner: Euclidean, diagonal distance just under the limit.
    out.append(("lvtn.9_corner", "lvtn.9", "flag",
                [("lvtn", 0, 0, 1000, 1000),
                 ("hvtp", 1000 + d["lvtn.9"] * 7 // 10, 1000 + d["lvtn.9"] * 7 // 10, 2500, 2500)]))
    # A poly contact with no NPC at all
    out.append(("licon.15_no_npc", "licon.15", "flag",
                [("poly", 0, 0, 1000, 1000)] + contact(500, 400)))
    # licon.15 concerns poly contacts only: a transistor's diffusion contact
    # (licon.11 from its gate) with no NPC
    out.append(("licon.15_diff", "licon.15", "clean",
                gate(0) + contact(150 + d["licon.11"], 415)))
    return out


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: gen_cases.py OUTDIR\n")
        return 2
    outdir = argv[1]
    os.makedirs(outdir, exist_ok=True)
    lim = maskcheck.read_rules(names=maskcheck.RULES + ("licon.11",))
    for name, rule, exp, rects in cases(lim):
        path = os.path.join(outdir, name + ".gds")
        write(path, rects)
        print(name, rule, exp, path)
    # Inputs that are not GDS.
    txt = os.path.join(outdir, "not_gds.gds")
    with open(txt, "w") as f:
        f.write("This is a text file, not a GDS stream.\n")
    print("not_gds", "-", "error", txt)
    good = os.path.join(outdir, "lvtn.9_at.gds")
    cut = os.path.join(outdir, "truncated.gds")
    with open(good, "rb") as f:
        data = f.read()
    with open(cut, "wb") as f:
        f.write(data[:len(data) // 2])
    print("truncated", "-", "error", cut)
    print("missing", "-", "error", os.path.join(outdir, "no_such_file.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
