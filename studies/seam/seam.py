"""The seam study: our ag_ cells in mirrored rows beside the kit's cells.

Run with the KLayout Python module ($PYTHON_EXE, `make seam`):

  $PYTHON_EXE studies/seam/seam.py            the whole study, in build/seam/
  $PYTHON_EXE studies/seam/seam.py dr1 AG.gds KIT OUTDIR
                                              the DR-1 case alone (tests)

The study (reports/seam.md says what it found):

 (a) For each ag_ cell and each kit neighbour, the two-row checkerboard about
     VPWR (row 0 R0: kit | ag; row 1 mirrored MX about y = 2*2.72: ag | kit,
     so the two kit cells meet at one corner across the ag_ cells) and the
     same about VGND (row -1 mirrored about y = 0), in both left/right orders
     and with the ag_ cell and the kit cell each placed as is or flipped
     left-right (MY): 16 arrays per pair, laid side by side 10 um apart in
     one flattened GDS per pair; the kit's KLayout deck (FEOL and BEOL) runs
     on each GDS and every marker is assigned to its array.
 (b) The same arrays built from a copy of each ag_ GDS whose HVTP (78/44)
     is removed: the band-free known failing case of the design review's
     finding DR-1.  Each checkerboard about VPWR must be flagged by hvtp.1 or
     hvtp.2; if one is not, the study fails (the case no longer shows what
     it is for).  The VGND checkerboards are reported only.
 (c) The kit's own known bad pair, sky130_fd_sc_hd__dfrtp_2 beside
     sky130_fd_sc_hd__tapvpwrvgnd_1, in both orders and flips: the deck on
     the GDS as read (the read-only merge), the deck on the GDS that Magic
     reads (without `gds readonly true`) and writes again, and Magic's own
     DRC under drc(full).  Reported, not gated.
 (d) maskcheck.py (lvtn.3a, lvtn.4b, lvtn.9, hvtp.4 and licon.15, the
     numbers from rules/sky130.tcl) on every array of (a).

Exit status 0 only if every run completed and parsed, every array of (a)
is clean in the deck and in (d), and every VPWR array of (b) is flagged.
A missing input, a deck that crashes or leaves no report, a Magic line the
driver cannot parse, or an empty section fails the study.
"""

import concurrent.futures
import glob
import json
import os
import re
import shutil
import subprocess
import sys
import time

import klayout.db as db
import klayout.rdb as rdb

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.dont_write_bytecode = True  # no __pycache__ in the source tree
sys.path.insert(0, HERE)
import maskcheck  # noqa: E402

KIT = "sky130_fd_sc_hd__"
NEIGHBOURS = ["tapvpwrvgnd_1", "fill_1", "decap_3", "dfrtp_2", "inv_1"]
PAIR = ["dfrtp_2", "tapvpwrvgnd_1"]
SHORT = {"dfrtp_2": "dfrtp2", "tapvpwrvgnd_1": "tap"}
HVTP = (78, 44)
BOUNDARY = (81, 4)          # areaid.sc: the cell's placement box
GAP = 10000                 # dbu between arrays (10 um)
ASSIGN_MARGIN = 3000        # dbu: a marker belongs to the array within 3 um
DR1_RULES = ("hvtp.1", "hvtp.2")


class StudyError(Exception):
    pass


def pdk_paths():
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk:
        raise StudyError("PDK_ROOT is not set")
    p = {
        "kit_gds": os.path.join(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"),
        "deck": os.path.join(pdk, "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"),
        "magicrc": os.path.join(pdk, "sky130A/libs.tech/magic/sky130A.magicrc"),
    }
    for k, v in p.items():
        if not os.path.isfile(v):
            raise StudyError("missing input %s: %s" % (k, v))
    for tool in ("klayout", "magic", "tclsh"):
        if shutil.which(tool) is None:
            raise StudyError("%s is not on PATH" % tool)
    return p


# --- building arrays --------------------------------------------------------

def cell_box(ly, cell):
    li = ly.find_layer(*BOUNDARY)
    if li is None:
        raise StudyError("%s has no %d/%d placement box" % ((cell.name,) + BOUNDARY))
    b = cell.bbox_per_layer(li)
    if b.empty() or b.left != 0 or b.bottom != 0:
        raise StudyError("%s: placement box %s does not start at 0,0" % (cell.name, b))
    return b.width(), b.height()


def trans(x, w, y_row, mirrored, flip):
    """Placement of a cell of width W whose placement box starts at X.  An
    unmirrored row maps y -> Y_ROW + y; a mirrored row (MX) maps
    y -> Y_ROW - y.  FLIP mirrors the cell left-right (MY) in its box."""
    if not mirrored:
        return db.Trans(db.Trans.M90, x + w, y_row) if flip else db.Trans(db.Trans.R0, x, y_row)
    return db.Trans(db.Trans.R180, x + w, y_row) if flip else db.Trans(db.Trans.M0, x, y_row)


def checkerboard(rail, order, ag_flip, kit_flip, wa, wk, h):
    """The four placements of one checkerboard: [(role, x, y_row, mirrored,
    flip, box)], box = (x0, y0, x1, y1) of the cell's placement box."""
    if order == "kit-ag":
        row0 = [("kit", 0, wk), ("ag", wk, wa)]
        row1 = [("ag", wk - wa, wa), ("kit", wk, wk)]
    else:
        row0 = [("ag", 0, wa), ("kit", wa, wk)]
        row1 = [("kit", wa - wk, wk), ("ag", wa, wa)]
    out = []
    ymir = 2 * h if rail == "vpwr" else 0
    for role, x, w in row0:
        out.append((role, x, 0, False, ag_flip if role == "ag" else kit_flip, (x, 0, x + w, h)))
    for role, x, w in row1:
        y0, y1 = (h, 2 * h) if rail == "vpwr" else (-h, 0)
        out.append((role, x, ymir, True, ag_flip if role == "ag" else kit_flip, (x, y0, x + w, y1)))
    # The two kit cells meet at exactly one corner.
    k = [p[5] for p in out if p[0] == "kit"]
    ix0, iy0 = max(k[0][0], k[1][0]), max(k[0][1], k[1][1])
    ix1, iy1 = min(k[0][2], k[1][2]), min(k[0][3], k[1][3])
    if not (ix0 == ix1 and iy0 == iy1):
        raise StudyError("checkerboard %s %s: the kit cells do not meet at one corner" % (rail, order))
    return out


def array_names():
    out = []
    for rail in ("vpwr", "vgnd"):
        for order in ("kit-ag", "ag-kit"):
            for ag_flip in (False, True):
                for kit_flip in (False, True):
                    name = "%s_%s_ag%s_kit%s" % (rail, order, "MY" if ag_flip else "R0",
                                                 "MY" if kit_flip else "R0")
                    out.append((name, rail, order, ag_flip, kit_flip))
    return out


def build_group(kit_gds, ag_gds, ag_name, kit_name, out_gds):
    """One flattened GDS with the 16 checkerboards of one ag_ cell and one
    kit neighbour; returns {array name: bbox (dbu)}."""
    ly = db.Layout()
    ly.read(kit_gds)
    ly.read(ag_gds)
    if not ly.has_cell(ag_name):
        raise StudyError("%s has no cell %s" % (ag_gds, ag_name))
    kit = ly.cell(KIT + kit_name)
    if kit is None:
        raise StudyError("the kit GDS has no cell %s%s" % (KIT, kit_name))
    ag = ly.cell(ag_name)
    wa, ha = cell_box(ly, ag)
    wk, hk = cell_box(ly, kit)
    if ha != hk:
        raise StudyError("%s is %d high, %s%s %d" % (ag_name, ha, KIT, kit_name, hk))
    top = ly.create_cell("SEAM")
    x = 0
    arrays = {}
    lb = ly.find_layer(*BOUNDARY)
    lw = ly.find_layer(64, 20)
    for name, rail, order, ag_flip, kit_flip in array_names():
        places = checkerboard(rail, order, ag_flip, kit_flip, wa, wk, ha)
        xmin = min(p[5][0] for p in places)
        dx = x - xmin
        box = None
        for role, px, y, mir, flip, pbox in places:
            c = ag if role == "ag" else kit
            w = wa if role == "ag" else wk
            t = trans(px + dx, w, y, mir, flip)
            inst = top.insert(db.CellInstArray(c.cell_index(), t))
            got = inst.bbox_per_layer(lb)
            want = db.Box(pbox[0] + dx, pbox[1], pbox[2] + dx, pbox[3])
            if got != want:
                raise StudyError("%s: %s placed at %s, expected %s" % (name, c.name, got, want))
            # The cell's nwell lies on its row's VPWR rail: y = H in rows 0
            # and 1, y = -H in the row mirrored below VGND.
            vpwr_y = -ha if (mir and rail == "vgnd") else ha
            nw = inst.bbox_per_layer(lw)
            if nw.empty() or not (nw.bottom < vpwr_y < nw.top):
                raise StudyError("%s: %s's nwell %s is not on the VPWR rail y=%d" % (name, c.name, nw, vpwr_y))
            box = want if box is None else box + want
        arrays[name] = [box.left, box.bottom, box.right, box.top]
        x = box.right + GAP
    top.flatten(-1, True)
    opts = db.SaveLayoutOptions()
    opts.clear_cells()
    opts.add_cell(top.cell_index())
    ly.write(out_gds, opts)
    return arrays


def strip_hvtp(src, dst):
    """Copy SRC to DST with every 78/44 shape removed (the band-free cell)."""
    ly = db.Layout()
    ly.read(src)
    li = ly.find_layer(*HVTP)
    if li is None or all(c.shapes(li).is_empty() for c in ly.each_cell()):
        raise StudyError("%s has no HVTP (78/44) to remove" % src)
    ly.clear_layer(li)
    ly.write(dst)
    chk = db.Layout()
    chk.read(dst)
    li = chk.find_layer(*HVTP)
    if li is not None and not all(c.shapes(li).is_empty() for c in chk.each_cell()):
        raise StudyError("%s still has HVTP" % dst)


def build_pair(kit_gds, order, flips, out_gds, top_name):
    """dfrtp_2 and tapvpwrvgnd_1 side by side in one row, hierarchical."""
    src = db.Layout()
    src.read(kit_gds)
    ly = db.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(top_name)
    x = 0
    lb = None
    for name in order:
        s = src.cell(KIT + name)
        c = ly.create_cell(KIT + name)
        c.copy_tree(s)
        lb = ly.find_layer(*BOUNDARY)
        w, _ = cell_box(ly, c)
        inst = top.insert(db.CellInstArray(c.cell_index(), trans(x, w, 0, False, flips[name])))
        if inst.bbox_per_layer(lb) != db.Box(x, 0, x + w, cell_box(ly, c)[1]):
            raise StudyError("%s: %s misplaced" % (top_name, name))
        x += w
    ly.write(out_gds)


# --- the kit's deck -----------------------------------------------------------

def run_deck(deck, gds, top, report, log):
    """Run the kit's KLayout deck (FEOL and BEOL on) on GDS; return
    {rule: [bbox (x0, y0, x1, y1) um or None]}.  The deck reads its top cell
    from the variable top_cell."""
    cmd = ["klayout", "-b", "-r", deck, "-rd", "input=" + gds, "-rd", "top_cell=" + top,
           "-rd", "report=" + report, "-rd", "feol=1", "-rd", "beol=1", "-rd", "thr=1"]
    if os.path.exists(report):
        os.remove(report)
    with open(log, "w") as f:
        p = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, timeout=900)
    text = open(log, errors="replace").read()
    if p.returncode != 0:
        raise StudyError("deck on %s exited %d (log %s)" % (gds, p.returncode, log))
    for need in ("FEOL section", "BEOL section", "release "):
        if need not in text:
            raise StudyError("deck on %s: the log lacks '%s': the run did not complete (log %s)"
                             % (gds, need, log))
    if not os.path.isfile(report):
        raise StudyError("deck on %s wrote no report" % gds)
    return read_report(report, top)


def value_box(v):
    for test, get in (("is_edge_pair", "edge_pair"), ("is_polygon", "polygon"),
                      ("is_box", "box"), ("is_edge", "edge"), ("is_path", "path")):
        if getattr(v, test)():
            b = getattr(v, get)().bbox()
            return (b.left, b.bottom, b.right, b.top)
    return None


def read_report(path, top):
    r = rdb.ReportDatabase("")
    try:
        r.load(path)
    except Exception as e:
        raise StudyError("cannot read the deck's report %s: %s" % (path, e))
    if r.top_cell_name != top:
        raise StudyError("report %s is of cell '%s', not '%s'" % (path, r.top_cell_name, top))
    if r.num_items() and not any(True for _ in r.each_category()):
        raise StudyError("report %s has items but no categories" % path)
    out = {}
    for it in r.each_item():
        cat = r.category_by_id(it.category_id()).name()
        cell = r.cell_by_id(it.cell_id()).name()
        boxes = [value_box(v) for v in it.each_value()]
        boxes = [b for b in boxes if b is not None]
        out.setdefault(cat, []).append((cell, boxes[0] if boxes else None))
    return out


def assign(markers, arrays, dbu=0.001):
    """Count markers per array and rule.  markers: {rule: [(cell, box um)]}.
    Returns ({array: {rule: n}}, [unassigned (rule, box)])."""
    per = {a: {} for a in arrays}
    stray = []
    m = ASSIGN_MARGIN
    for rule, items in markers.items():
        for cell, b in items:
            hit = None
            if b is not None:
                cx, cy = (b[0] + b[2]) / 2 / dbu, (b[1] + b[3]) / 2 / dbu
                for a, (x0, y0, x1, y1) in arrays.items():
                    if x0 - m <= cx <= x1 + m and y0 - m <= cy <= y1 + m:
                        hit = a
                        break
            if hit is None:
                stray.append((rule, cell, b))
            else:
                per[hit][rule] = per[hit].get(rule, 0) + 1
    return per, stray


# --- Magic ------------------------------------------------------------------------

MAGIC_SCRIPT = """\
gds read {gds}
load {top}
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
drc count total
foreach {{why boxes}} [drc listall why] {{ puts "SEAM-WHY [llength $boxes] $why" }}
gds write {out}
puts "SEAM-DONE"
quit -noprompt
"""

# Every line Magic may print in this driver; anything else fails the run.
MAGIC_LINES = [
    r"",
    r"Magic \d+\.\d+ revision \d+ - Compiled on .*",
    r"Starting magic under Tcl interpreter",
    r"Using the terminal as the console\.",
    r"WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues \[rlim_cur=\d+\]",
    r"Using NULL graphics device\.",
    r"Processing system \.magicrc file",
    r"Switching to (WIRING|NETLIST|PICK|BOX) tool\.",
    r"Sourcing design \.magicrc for technology sky130A \.\.\.",
    r"\d+ Magic internal units = \d+ Lambda",
    r"Input style sky130\(\): scaleFactor=\d+, multiplier=\d+",
    r"The following types are not handled by extraction and will be treated as non-electrical types:",
    r"\s+ubm\s*",
    r"Scaled tech values by \d+ / \d+ to match internal grid scaling",
    r"Loading sky130A Device Generator Menu \.\.\.",
    r'Loading "[^"]+" from command line\.',
    r"Warning: Calma reading is not undoable!  I hope that's OK\.",
    r"Library written using GDS-II Release [\d.]+",
    r"Library name: \S+",
    r'Reading "[^"]+"\.',
    r'DRC style is now "drc\(full\)"',
    r"Loading DRC CIF style\.",
    r"   Generating output for cell \S+",
]
MAGIC_RE = [re.compile(p + r"\Z") for p in MAGIC_LINES]
TOTAL_RE = re.compile(r"Total DRC errors found: (\d+)\Z")
WHY_RE = re.compile(r"SEAM-WHY (\d+) (.+)\Z")


def parse_magic(text):
    """Parse the driver's output: {'total': n, 'why': {text: boxes},
    'read': [cells]}; raise on any line that is not known."""
    total = None
    why = {}
    read = []
    done = False
    nowhy = False
    for line in text.splitlines():
        m = TOTAL_RE.match(line)
        if m:
            if total is not None:
                raise StudyError("Magic printed two DRC totals")
            total = int(m.group(1))
            continue
        m = WHY_RE.match(line)
        if m:
            why[m.group(2)] = why.get(m.group(2), 0) + int(m.group(1))
            continue
        if line == "SEAM-DONE":
            done = True
            continue
        if line == "No errors found.":     # `drc listall why` on an empty list
            nowhy = True
            continue
        m = re.match(r'Reading "([^"]+)"\.\Z', line)
        if m:
            read.append(m.group(1))
            continue
        if not any(r.match(line) for r in MAGIC_RE):
            raise StudyError("Magic printed a line the driver cannot parse: %r" % line)
    if total is None:
        raise StudyError("Magic printed no 'Total DRC errors found' line")
    if not done:
        raise StudyError("Magic did not reach the end of the driver")
    if nowhy and (why or total):
        raise StudyError("Magic said 'No errors found.' but counted %s errors" % total)
    return {"total": total, "why": why, "read": read}


def run_magic(magicrc, gds, top, out_gds, workdir):
    os.makedirs(workdir, exist_ok=True)
    script = os.path.join(workdir, top + ".tcl")
    with open(script, "w") as f:
        f.write(MAGIC_SCRIPT.format(gds=os.path.abspath(gds), top=top, out=os.path.abspath(out_gds)))
    log = os.path.join(workdir, top + ".magic.log")
    with open(log, "w") as f:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, script],
                           stdin=subprocess.DEVNULL, stdout=f, stderr=subprocess.STDOUT,
                           cwd=workdir, timeout=600)
    text = open(log, errors="replace").read()
    if p.returncode != 0:
        raise StudyError("Magic on %s exited %d (log %s)" % (gds, p.returncode, log))
    res = parse_magic(text)
    if top not in res["read"]:
        raise StudyError("Magic did not read %s from %s" % (top, gds))
    if not os.path.isfile(out_gds) or os.path.getsize(out_gds) == 0:
        raise StudyError("Magic wrote no %s" % out_gds)
    res["changed"] = implant_changes(gds, out_gds)
    if not res["changed"]:
        raise StudyError("Magic's GDS of %s has the same implants as its input: no rewrite" % top)
    return res


IMPLANTS = {"nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "npc": (95, 20), "lvtn": (125, 44)}


def implant_changes(a_gds, b_gds):
    """{mask: (shapes in A, shapes in B)} for each implant mask that differs
    between the two GDS files (merged, over the top cell)."""
    out = {}
    lys = []
    for g in (a_gds, b_gds):
        ly = db.Layout()
        ly.read(g)
        tops = ly.top_cells()
        if len(tops) != 1:
            raise StudyError("%s has %d top cells" % (g, len(tops)))
        lys.append((ly, tops[0]))
    for name, ld in IMPLANTS.items():
        regs = []
        for ly, top in lys:
            li = ly.find_layer(*ld)
            r = db.Region(top.begin_shapes_rec(li)) if li is not None else db.Region()
            r.merge()
            regs.append(r)
        if not (regs[0] ^ regs[1]).is_empty():
            out[name] = (regs[0].count(), regs[1].count())
    return out


# --- the study --------------------------------------------------------------------

def ag_cells():
    names = sorted(os.path.basename(os.path.dirname(p))
                   for p in glob.glob(os.path.join(ROOT, "cells", "*", "*.tcl"))
                   if os.path.basename(p)[:-4] == os.path.basename(os.path.dirname(p)))
    if not names:
        raise StudyError("no cells/NAME/NAME.tcl: no ag_ cells to study")
    return names


def total(counts):
    return sum(counts.values())


def study(run):
    t0 = time.time()
    paths = pdk_paths()
    cells = ag_cells()
    ag_gds = {}
    for c in cells:
        g = os.path.join(ROOT, "build", "gds", c + ".gds")
        if not os.path.isfile(g):
            raise StudyError("missing input %s (run `make cells`)" % g)
        ag_gds[c] = g
    if os.path.isdir(run):
        shutil.rmtree(run)
    for d in ("bandfree", "a", "b", "c", "magic", "logs"):
        os.makedirs(os.path.join(run, d))
    rules = maskcheck.read_rules()

    bandfree = {}
    for c in cells:
        bandfree[c] = os.path.join(run, "bandfree", c + ".gds")
        strip_hvtp(ag_gds[c], bandfree[c])

    groups = []   # (case, ag, kit, gds, arrays)
    for case, src in (("a", ag_gds), ("b", bandfree)):
        for c in cells:
            for k in NEIGHBOURS:
                g = os.path.join(run, case, "%s__%s.gds" % (c, k))
                arrays = build_group(paths["kit_gds"], src[c], c, k, g)
                groups.append((case, c, k, g, arrays))

    pairs = []
    for order in (PAIR, PAIR[::-1]):
        for f0 in (False, True):
            for f1 in (False, True):
                flips = {order[0]: f0, order[1]: f1}
                top = "pair_%s-%s_%s-%s" % (SHORT[order[0]], SHORT[order[1]],
                                            "MY" if f0 else "R0", "MY" if f1 else "R0")
                g = os.path.join(run, "c", top + ".gds")
                build_pair(paths["kit_gds"], order, flips, g, top)
                pairs.append((top, g))
    print("seam: built %d array GDS (%d arrays) and %d kit pairs in %.1f s"
          % (len(groups), sum(len(g[4]) for g in groups), len(pairs), time.time() - t0))

    jobs = os.cpu_count() or 8
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        magic_f = {top: ex.submit(run_magic, paths["magicrc"], g, top,
                                  os.path.join(run, "magic", top + ".gds"), os.path.join(run, "magic"))
                   for top, g in pairs}
        deck_f = {}
        for case, c, k, g, arrays in groups:
            base = os.path.splitext(os.path.basename(g))[0]
            deck_f[(case, c, k)] = ex.submit(run_deck, paths["deck"], g, "SEAM",
                                             os.path.join(run, case, base + ".lyrdb"),
                                             os.path.join(run, "logs", "%s_%s.deck.log" % (case, base)))
        for top, g in pairs:
            deck_f[("c-ro", top)] = ex.submit(run_deck, paths["deck"], g, top,
                                              os.path.join(run, "c", top + ".lyrdb"),
                                              os.path.join(run, "logs", top + ".deck.log"))
        mask_res = {}
        for case, c, k, g, arrays in groups:
            if case == "a":
                mask_res[(c, k)] = maskcheck.check_file(g, "SEAM")
        magic_res = {top: f.result() for top, f in magic_f.items()}
        for top, g in pairs:
            mg = os.path.join(run, "magic", top + ".gds")
            deck_f[("c-magic", top)] = ex.submit(run_deck, paths["deck"], mg, top,
                                                 os.path.join(run, "magic", top + ".lyrdb"),
                                                 os.path.join(run, "logs", top + ".magic.deck.log"))
        deck_res = {key: f.result() for key, f in deck_f.items()}

    failures = []
    summary = {"cells": cells, "neighbours": NEIGHBOURS, "rules": rules,
               "a": {}, "b": {}, "c": {}, "d": {}}

    # (a) and (b)
    for case, c, k, g, arrays in groups:
        per, stray = assign(deck_res[(case, c, k)], arrays)
        for rule, cell, b in stray:
            failures.append("(%s) %s/%s: a %s marker at %s lies in no array" % (case, c, k, rule, b))
        summary[case]["%s/%s" % (c, k)] = per
        for a, counts in per.items():
            if case == "a" and counts:
                failures.append("(a) %s/%s %s: the deck flags %s" % (c, k, a, counts))
            if case == "b" and a.startswith("vpwr") and not any(counts.get(r) for r in DR1_RULES):
                failures.append("(b) %s/%s %s: the band-free checkerboard is not flagged by %s"
                                " (the known failing case no longer fails)" % (c, k, a, "/".join(DR1_RULES)))

    # (d)
    for (c, k), res in mask_res.items():
        g = [x for x in groups if x[0] == "a" and x[1] == c and x[2] == k][0]
        items = {r: [("SEAM", b) for b in bs] for r, bs in res["markers"].items()}
        per, stray = assign(items, g[4])
        for rule, cell, b in stray:
            failures.append("(d) %s/%s: a %s marker at %s lies in no array" % (c, k, rule, b))
        for a, counts in per.items():
            if counts:
                failures.append("(d) %s/%s %s: %s" % (c, k, a, counts))
        cnt = res["counts"]
        if not all(cnt[n] for n in ("gates_in_lvtn", "pfet_gates", "lvtn", "hvtp", "poly_contacts")):
            failures.append("(d) %s/%s: nothing to measure (%s)" % (c, k, cnt))
        summary["d"]["%s/%s" % (c, k)] = {"per_array": per, "closest": res["closest"], "counts": cnt}

    # (c)
    for top, g in pairs:
        ro = {r: len(v) for r, v in deck_res[("c-ro", top)].items()}
        mg = {r: len(v) for r, v in deck_res[("c-magic", top)].items()}
        summary["c"][top] = {"deck_read_only": ro, "deck_magic_written": mg,
                             "magic_drc_total": magic_res[top]["total"],
                             "magic_rewrite_changed": magic_res[top]["changed"],
                             "magic_drc_why": magic_res[top]["why"]}

    for sec in ("a", "b", "c", "d"):
        if not summary[sec]:
            failures.append("section (%s) is empty" % sec)
    summary["runtime_s"] = round(time.time() - t0, 1)
    summary["failures"] = failures
    with open(os.path.join(run, "summary.json"), "w") as f:
        json.dump(summary, f, indent=1, sort_keys=True)
    print_summary(summary)
    return failures


def print_summary(s):
    def rule_totals(sec):
        out = {}
        n_arr = n_clean = 0
        for key, per in s[sec].items():
            per = per["per_array"] if sec == "d" else per
            for a, counts in per.items():
                n_arr += 1
                n_clean += 0 if counts else 1
                for r, n in counts.items():
                    out[r] = out.get(r, 0) + n
        return n_arr, n_clean, out

    for sec, title in (("a", "(a) banded checkerboards, kit deck"),
                       ("b", "(b) band-free checkerboards, kit deck"),
                       ("d", "(d) mask distances (maskcheck)")):
        n, clean, tot = rule_totals(sec)
        print("%s: %d arrays, %d clean; markers per rule: %s" % (title, n, clean, tot or "none"))
        if sec == "b":
            for rail in ("vpwr", "vgnd"):
                n_r = flagged = 0
                per_rule = {}
                for key, per in s["b"].items():
                    for a, counts in per.items():
                        if a.startswith(rail):
                            n_r += 1
                            flagged += 1 if any(counts.get(r) for r in DR1_RULES) else 0
                            for r, k in counts.items():
                                per_rule[r] = per_rule.get(r, 0) + k
                print("    about %s: %d arrays, %d flagged by hvtp.1/hvtp.2; %s"
                      % (rail.upper(), n_r, flagged, per_rule or "no markers"))
        if sec in ("a", "b"):
            for key, per in s[sec].items():
                t = {}
                for counts in per.values():
                    for r, k in counts.items():
                        t[r] = t.get(r, 0) + k
                print("    %-28s %s" % (key, t or "clean"))
    print("(d) closest approach over all arrays (um), limit from rules/sky130.tcl:")
    for r in maskcheck.RULES:
        vals = [v["closest"][r] for v in s["d"].values() if v["closest"][r] is not None]
        print("    %-8s limit %.3f  closest %s" % (r, s["rules"][r], "%.3f" % min(vals) if vals
                                                      else "none within limit + %.1f" % maskcheck.PROBE))
    print("(c) kit pair dfrtp_2 / tapvpwrvgnd_1 (reported, not gated):")
    for top, v in s["c"].items():
        print("    %-24s deck read-only %s | deck Magic-written %s | Magic drc(full) total %d %s"
              % (top, v["deck_read_only"] or "clean", v["deck_magic_written"] or "clean",
                 v["magic_drc_total"], v["magic_drc_why"] or ""))
        print("    %-24s Magic's rewrite changed (merged shapes in -> out): %s"
              % ("", ", ".join("%s %d->%d" % (k, a, b) for k, (a, b) in sorted(v["magic_rewrite_changed"].items()))))
    print("seam: runtime %.1f s" % s["runtime_s"])


def dr1(ag_gds, kit, outdir):
    """The DR-1 case alone: the VPWR checkerboards of one ag_ cell and one
    kit neighbour, banded and band-free; print each case's markers per rule."""
    paths = pdk_paths()
    if not os.path.isfile(ag_gds):
        raise StudyError("missing input %s" % ag_gds)
    ly = db.Layout()
    try:
        ly.read(ag_gds)
    except Exception as e:
        raise StudyError("cannot read %s: %s" % (ag_gds, e))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise StudyError("%s has %d top cells" % (ag_gds, len(tops)))
    name = tops[0].name
    os.makedirs(outdir, exist_ok=True)
    free = os.path.join(outdir, name + ".bandfree.gds")
    strip_hvtp(ag_gds, free)
    cases = {}
    for label, src in (("banded", ag_gds), ("bandfree", free)):
        g = os.path.join(outdir, "%s_%s.gds" % (label, kit))
        arrays = build_group(paths["kit_gds"], src, name, kit, g)
        cases[label] = (g, arrays)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as ex:
        fut = {label: ex.submit(run_deck, paths["deck"], g, "SEAM",
                                os.path.join(outdir, label + ".lyrdb"),
                                os.path.join(outdir, label + ".deck.log"))
               for label, (g, arrays) in cases.items()}
        res = {label: f.result() for label, f in fut.items()}
    for label, (g, arrays) in cases.items():
        per, stray = assign(res[label], arrays)
        if stray:
            raise StudyError("%s: markers outside every array: %s" % (label, stray))
        vp = [a for a in per if a.startswith("vpwr")]
        flagged = sum(1 for a in vp if any(per[a].get(r) for r in DR1_RULES))
        tot = {}
        for counts in per.values():
            for r, n in counts.items():
                tot[r] = tot.get(r, 0) + n
        print("%s arrays %d vpwr %d vpwr_flagged %d markers %d %s"
              % (label, len(per), len(vp), flagged, sum(tot.values()),
                 " ".join("%s=%d" % kv for kv in sorted(tot.items()))))
    return 0


def main(argv):
    try:
        if len(argv) > 1 and argv[1] == "dr1":
            if len(argv) != 5:
                sys.stderr.write("usage: seam.py dr1 AG.gds KITCELL OUTDIR\n")
                return 2
            return dr1(argv[2], argv[3], argv[4])
        if len(argv) != 1:
            sys.stderr.write("usage: seam.py | seam.py dr1 AG.gds KITCELL OUTDIR\n")
            return 2
        failures = study(os.path.join(ROOT, "build", "seam"))
    except (StudyError, maskcheck.CheckError, subprocess.TimeoutExpired) as e:
        print("seam: FAILED: %s" % e)
        return 1
    if failures:
        for f in failures:
            print("seam: FAIL: %s" % f)
        print("seam: FAILED (%d)" % len(failures))
        return 1
    print("seam: PASSED: every run completed; the (a) and (d) arrays are clean;"
          " the band-free VPWR checkerboards of (b) fail as expected")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
