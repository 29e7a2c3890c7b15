"""Sizing study at 0.5 V"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECK = os.path.join(ROOT, "char", "deck.tcl")   # the deck writer
VDD = 0.5                 # char/deck.tcl refuses a spec whose vdd is not its corner's
CORNERS = ("ss", "tt")
CORNER_NAMES = {"ss": "ss_025C_0v50", "tt": "tt_025C_0v50"}   # corners of the locked limits
FANOUTS = (4, 2)
WIRE = 1e-15              # routed wire on each driven output (architecture section 9)
RAIL = 0.05               # settled within 5 % of VDD of each rail
RATIO = 1.25              # worst rise over worst fall, or the inverse, at ss FO4
NEAR = 0.05               # area decides among delays within 5 % of the least
STEPS = 20                # maximum time step at most 1/20 of the fastest input slew
JOBS = 3                  # ngspice runs at once (the machine is shared)
SOURCE_SLEW = 12e-9       # 20 %-80 % of the source edge before the two shaping copies
LEAD = 40e-9              # the source's rising edge starts here
STRETCH = 4               # time scale of the second run of a cell that has not settled
SITE = 0.46               # unithd site width, um
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
# Solve the sweep decks with KLU: the inverter's sweep at tt, 1280 cell copies,
# took 208 CPU seconds with it and 339 without, its delays within 0.01 %
SOLVER = "klu"

NMOS = "sky130_fd_pr__nfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8"
WN = 0.42                 # the nfet_01v8_lvt finger of the template
LP = 0.15                 # every pfet at minimum length: pfet_01v8 loses fast with L

# Limits of the second simulations
CIN_TOLERANCE = 0.10      # transient charge against AC integrated over the swing
STEP_TOLERANCE = 0.02     # FO4 delay against a run at a quarter of the time step
# FO4 delay against the 50 % crossings that the bench reads from the check
# run's written waveform, in maximum time steps: each crossing lies between
# two accepted time points, so two interpolations of one delay differ by
# less than two steps
CROSSING_STEPS = 2
CHECK_KEY = "k"           # the check deck's chain: DUT input kin, output kout; runs m and q
WAVEFORM = "waveform.txt"  # the check run's DUT input and output, in its run folder
ENERGY_RANGE = (1.0, 1.35)  # measured energy over C x VDD^2 / 2 of the measured capacitances


class StudyError(Exception):
    """A fault that fails the run: a missing or garbled input, a failed run."""


def fet(name, model, d, g, s, b, w_finger, l, nf):
    """One device of nf fingers; W is the total width (ngbehavior=hsa).

    Diffusion area and perimeter follow the kit's xschem symbol template
    (0.29 um source/drain extension, shared inner diffusions)."""
    w = w_finger * nf
    ad = (nf + 1) // 2 * w_finger * 0.29
    as_ = (nf + 2) // 2 * w_finger * 0.29
    pd = 2 * ((nf + 1) // 2) * (w_finger + 0.29)
    ps = 2 * ((nf + 2) // 2) * (w_finger + 0.29)
    return (f"X{name} {d} {g} {s} {b} {model} W={w:.4g} L={l:.4g} nf={nf} "
            f"ad={ad:.5g} as={as_:.5g} pd={pd:.5g} ps={ps:.5g} "
            f"nrd={0.29 / w:.5g} nrs={0.29 / w:.5g} sa=0 sb=0 sd=0")


# ---------------------------------------------------------------- wiring

def read_wiring(path):
    """Per net of an extracted netlist, the sum of the Cw lines touching it (F)."""
    if not os.path.isfile(path):
        raise StudyError(f"{path}: missing (`signoff extract signoff/ag.toml CELL` writes it)")
    total = {}
    with open(path) as f:
        for number, line in enumerate(f, 1):
            fields = line.split()
            if not fields or not fields[0].lower().startswith("cw"):
                continue
            try:
                if len(fields) != 4 or fields[1] == fields[2]:
                    raise ValueError
                value = float(fields[3])
                if not math.isfinite(value) or value < 0:
                    raise ValueError
            except ValueError:
                raise StudyError(f"{path}:{number}: cannot read '{line.strip()}'") from None
            for net in fields[1:3]:
                total[net] = total.get(net, 0.0) + value
    if not total:
        raise StudyError(f"{path}: no Cw line")
    return total


def net_wiring(total, nets, source):
    """The wiring of each of NETS from TOTAL; a net without a counterpart fails."""
    missing = [n for n in nets if n not in total]
    if missing:
        raise StudyError(f"{source}: no extracted counterpart of net " + ", ".join(missing))
    return {n: total[n] for n in nets}


# Keep ag_xor2_1 as drawn at commit 5dafbef (nor2 into a21oi): per net, the
# sum of the Cw lines of `signoff extract signoff/ag.toml ag_xor2_1` at that
# commit, in F.  The cell is being redrawn, so its extraction will no longer
# describe this topology.
OLD_XOR2_WIRING = {"A": 1.1384e-15, "B": 1.5177e-15, "X": 3.5478e-16, "inor": 7.486e-16,
                   "pa": 5.0113e-16, "pn": 2.997e-17, "nx": 3.713e-17}


# ---------------------------------------------------------------- cells

class Arc:
    def __init__(self, label, pin, static, inverting):
        self.label, self.pin, self.static, self.inverting = label, pin, static, inverting


CELLS = {
    "ag_inv_1": dict(ports=["A", "VGND", "VNB", "VPB", "VPWR", "Y"], out="Y",
                     arcs=[Arc("A", "A", {}, True)]),
    "ag_nand2_1": dict(ports=["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], out="Y",
                       arcs=[Arc("A", "A", {"B": 1}, True), Arc("B", "B", {"A": 1}, True)]),
    "ag_xor2_1": dict(ports=["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"], out="X",
                      arcs=[Arc("A, B=0", "A", {"B": 0}, False),
                            Arc("A, B=1", "A", {"B": 1}, True),
                            Arc("B, A=0", "B", {"A": 0}, False),
                            Arc("B, A=1", "B", {"A": 1}, True)]),
}


def inputs(cell):
    return [q for q in CELLS[cell]["ports"] if q not in SUPPLIES and q != CELLS[cell]["out"]]


def inv_body(p):
    return [fet("MN", NMOS, "Y", "A", "VGND", "VNB", WN, p["ln"], p["nn"]),
            fet("MP", PMOS, "Y", "A", "VPWR", "VPB", p["wp"], LP, p["np"])]


def nand2_body(p):
    # Stack A next to the output and B next to VGND, as drawn
    return [fet("MNA", NMOS, "Y", "A", "stack", "VNB", WN, p["ln"], p["nn"]),
            fet("MNB", NMOS, "stack", "B", "VGND", "VNB", WN, p["ln"], p["nn"]),
            fet("MPA", PMOS, "Y", "A", "VPWR", "VPB", p["wp"], LP, p["np"]),
            fet("MPB", PMOS, "Y", "B", "VPWR", "VPB", p["wp"], LP, p["np"])]


def nor2_a21oi_body(p):
    return [
        # Pull inor up through VPWR -B- pn -A- inor, as drawn
        fet("MP0", PMOS, "pn", "B", "VPWR", "VPB", p["wp"], LP, p["np_nor"]),
        fet("MP1", PMOS, "inor", "A", "pn", "VPB", p["wp"], LP, p["np_nor"]),
        fet("MN0", NMOS, "inor", "A", "VGND", "VNB", WN, p["ln"], 1),
        fet("MN1", NMOS, "inor", "B", "VGND", "VNB", WN, p["ln"], 1),
        # Make X = !((A & B) | inor)
        fet("MP2", PMOS, "pa", "A", "VPWR", "VPB", p["wp"], LP, p["np_oi"]),
        fet("MP3", PMOS, "pa", "B", "VPWR", "VPB", p["wp"], LP, p["np_oi"]),
        fet("MP4", PMOS, "X", "inor", "pa", "VPB", p["wp"], LP, p["np_oi"]),
        fet("MN2", NMOS, "X", "A", "nx", "VNB", WN, p["ln"], 1),
        fet("MN3", NMOS, "nx", "B", "VGND", "VNB", WN, p["ln"], 1),
        fet("MN4", NMOS, "X", "inor", "VGND", "VNB", WN, p["ln"], 1),
    ]


def nand2_stage(tag, near, far, out, stack, p, np_):
    """A nand2 gate: NEAR gates the nfet at the output, FAR the one at VGND."""
    return [fet(f"MN{tag}n", NMOS, out, near, stack, "VNB", WN, p["ln"], 1),
            fet(f"MN{tag}f", NMOS, stack, far, "VGND", "VNB", WN, p["ln"], 1),
            fet(f"MP{tag}n", PMOS, out, near, "VPWR", "VPB", p["wp"], LP, np_),
            fet(f"MP{tag}f", PMOS, out, far, "VPWR", "VPB", p["wp"], LP, np_)]


def nand4_body(p):
    # Order each stack as cells/ag_xor2_1 draws it: B next to mid, mid next
    # to side_a but B next to side_b, side_a next to X
    return (nand2_stage("mid", "B", "A", "mid", "mid_stack", p, p["np_mid"])
            + nand2_stage("sa", "mid", "A", "side_a", "side_a_stack", p, p["np_side"])
            + nand2_stage("sb", "B", "mid", "side_b", "side_b_stack", p, p["np_side"])
            + nand2_stage("x", "side_a", "side_b", "X", "out_stack", p, p["np_out"]))


def pass_body(p):
    return [
        # Invert A and B
        fet("MNia", NMOS, "Ab", "A", "VGND", "VNB", WN, p["ln"], 1),
        fet("MPia", PMOS, "Ab", "A", "VPWR", "VPB", p["wp"], LP, p["np_in"]),
        fet("MNib", NMOS, "Bb", "B", "VGND", "VNB", WN, p["ln"], 1),
        fet("MPib", PMOS, "Bb", "B", "VPWR", "VPB", p["wp"], LP, p["np_in"]),
        # Pass B to Z when A = 1 and Bb when A = 0: Z = !(A ^ B)
        fet("MNt1", NMOS, "Z", "A", "B", "VNB", WN, p["ln"], 1),
        fet("MPt1", PMOS, "Z", "Ab", "B", "VPB", p["wp"], LP, p["np_pass"]),
        fet("MNt2", NMOS, "Z", "Ab", "Bb", "VNB", WN, p["ln"], 1),
        fet("MPt2", PMOS, "Z", "A", "Bb", "VPB", p["wp"], LP, p["np_pass"]),
        # Restore Z into X
        fet("MNo", NMOS, "X", "Z", "VGND", "VNB", WN, p["ln"], p["nn_out"]),
        fet("MPo", PMOS, "X", "Z", "VPWR", "VPB", p["wp"], LP, p["np_out"]),
    ]


def grid(**axes):
    """Every combination of the axes' values."""
    out = [{}]
    for key, values in axes.items():
        out = [dict(c, **{key: v}) for c in out for v in values]
    return out


def fingers(n, w, l):
    return f"{n}x{w:.2f}/{l:.2f}"


class Topology:
    """One circuit of a cell: body, inner nets, poly columns, candidates,
    wiring source ("extracted", "old" = OLD_XOR2_WIRING, or "estimate") and
    per corner the bench's half period and maximum time step (s)."""

    def __init__(self, name, cell, body, inner, columns, label, candidates, wiring, timing):
        self.name, self.cell, self.body, self.inner = name, cell, body, inner
        self.columns, self.label, self.candidates = columns, label, candidates
        self.wiring, self.timing = wiring, timing
        self.nets = inputs(cell) + [CELLS[cell]["out"]] + inner


TOPOLOGIES = [
    Topology("inv", "ag_inv_1", inv_body, [],
             lambda p: max(p["nn"], p["np"]),
             lambda p: f"n {fingers(p['nn'], WN, p['ln'])}; p {fingers(p['np'], p['wp'], LP)}",
             grid(ln=(0.25, 0.30, 0.35, 0.42, 0.50), nn=(1, 2), np=(1, 2, 3, 4), wp=(0.55, 0.67)),
             "extracted", {"ss": (800e-9, 0.9e-9), "tt": (350e-9, 0.45e-9)}),
    Topology("nand2", "ag_nand2_1", nand2_body, ["stack"],
             lambda p: 2 * max(p["nn"], p["np"]),
             lambda p: f"n {fingers(p['nn'], WN, p['ln'])}; p {fingers(p['np'], p['wp'], LP)}",
             grid(ln=(0.25, 0.35, 0.50), nn=(1, 2), np=(1, 2, 3), wp=(0.55, 0.67)),
             "extracted", {"ss": (1000e-9, 1.4e-9), "tt": (400e-9, 0.7e-9)}),
    Topology("nor2+a21oi", "ag_xor2_1", nor2_a21oi_body, ["inor", "pn", "pa", "nx"],
             lambda p: 2 * p["np_nor"] + 3 * p["np_oi"],
             lambda p: f"nor2+a21oi: n L {p['ln']:.2f}; p nor {p['np_nor']}, oi {p['np_oi']}",
             [dict(ln=0.25, wp=0.67, np_nor=4, np_oi=3)],
             "old", {"ss": (3000e-9, 3.5e-9), "tt": (1000e-9, 1.5e-9)}),
    Topology("4 nand2", "ag_xor2_1", nand4_body,
             ["mid", "side_a", "side_b", "mid_stack", "side_a_stack", "side_b_stack",
              "out_stack"],
             lambda p: 2 * (p["np_mid"] + 2 * p["np_side"] + p["np_out"]),
             lambda p: (f"4 nand2: n L {p['ln']:.2f}; p mid {p['np_mid']}, "
                        f"side {p['np_side']}, out {p['np_out']}"),
             # Keep to what cells/ag_xor2_1 draws: 0.55 um pfet fingers (its
             # poly track above the p row leaves no room for 0.67) and 1 to 3
             # fingers a stage
             [dict(ln=0.50, wp=0.55, np_mid=a, np_side=b, np_out=c)
              for a, b, c in ((2, 2, 2), (2, 2, 3), (3, 2, 3), (2, 3, 3), (3, 3, 3))],
             "extracted", {"ss": (2000e-9, 2.8e-9), "tt": (800e-9, 1.3e-9)}),
    Topology("pass gates", "ag_xor2_1", pass_body, ["Ab", "Bb", "Z"],
             lambda p: 2 * p["np_in"] + 2 * p["np_pass"] + max(p["nn_out"], p["np_out"]),
             lambda p: (f"pass gates: n L {p['ln']:.2f}, out {p['nn_out']}; p in {p['np_in']}, "
                        f"pass {p['np_pass']}, out {p['np_out']}"),
             [dict(ln=0.35, wp=0.67, np_in=3, np_pass=2, np_out=4, nn_out=2)],
             "estimate", {"ss": (1800e-9, 1.4e-9), "tt": (700e-9, 0.65e-9)}),
]


def topology(name):
    for t in TOPOLOGIES:
        if t.name == name:
            return t
    raise KeyError(name)


def cell_timing(cell):
    """A drawn cell's first bench: the longest half period and the coarsest step of its
    topologies."""
    ts = [t.timing for t in TOPOLOGIES if t.cell == cell]
    return {c: (max(x[c][0] for x in ts), max(x[c][1] for x in ts)) for c in CORNERS}


def study_wiring(netlists):
    """Per topology, the wiring capacitance of each signal net; and the estimates."""
    drawn = {}
    for t in TOPOLOGIES:
        if t.wiring == "extracted":
            path = os.path.join(netlists, t.cell + ".spice")
            drawn[t.name] = net_wiring(read_wiring(path), t.nets, path)
        elif t.wiring == "old":
            drawn[t.name] = net_wiring(OLD_XOR2_WIRING, t.nets, "OLD_XOR2_WIRING")
    # Estimate an undrawn topology's input pins, output and inner nets, each
    # the mean of the drawn cells' nets of that kind
    kinds = {"input": [], "output": [], "inner": []}
    for name, wiring in drawn.items():
        t = topology(name)
        for net, c in wiring.items():
            kinds[kind(t, net)].append(c)
    mean = {k: sum(v) / len(v) for k, v in kinds.items()}
    result = dict(drawn)
    for t in TOPOLOGIES:
        if t.wiring == "estimate":
            result[t.name] = {n: mean[kind(t, n)] for n in t.nets}
    return result, mean


def kind(t, net):
    return ("output" if net == CELLS[t.cell]["out"] else "inner" if net in t.inner
            else "input")


# ---------------------------------------------------------------- benches

class Dut:
    """The cell under test: a subckt name with its ports, and its text."""

    def __init__(self, cell, subckt, ports, text):
        self.cell, self.subckt, self.ports, self.text = cell, subckt, ports, text


def schematic_dut(t, p, wiring, tag):
    """A candidate as a subckt, each signal net's wiring lumped to VGND."""
    name = f"{t.cell}_{tag}"
    lines = [f".subckt {name} " + " ".join(CELLS[t.cell]["ports"])] + t.body(p)
    lines += [f"Cwire_{net} {net} VGND {c:.5g}" for net, c in wiring.items()]
    return Dut(t.cell, name, CELLS[t.cell]["ports"], lines + [".ends"])


def extracted_dut(cell, path):
    """A drawn cell's extracted netlist, included as it is."""
    if not os.path.isfile(path):
        raise StudyError(f"{path}: missing (`signoff extract signoff/ag.toml {cell}` writes it)")
    with open(path) as f:
        for line in f:
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                if len(fields) < 2 or fields[1] != cell:
                    raise StudyError(f"{path}: '{line.strip()}', expected subckt {cell}")
                if sorted(fields[2:]) != sorted(CELLS[cell]["ports"]):
                    raise StudyError(f"{path}: ports {' '.join(fields[2:])}, expected "
                                     + " ".join(CELLS[cell]["ports"]))
                return Dut(cell, cell, fields[2:], [f".include {os.path.abspath(path)}"])
    raise StudyError(f"{path}: no .subckt line")


def timing(half, step):
    """A bench's times: the source's rising edge starts at t0, its falling
    edge half a period later."""
    t0 = LEAD
    return dict(t0=t0, half=half, step=step, stop=t0 + 2 * half)


def tcl_word(value):
    """VALUE as one word of a Tcl list: plain, or in braces."""
    if isinstance(value, dict):
        value = [x for pair in value.items() for x in pair]
    if isinstance(value, (list, tuple)):
        value = " ".join(tcl_word(v) for v in value)
    elif isinstance(value, float):
        value = f"{value:.10g}"
    else:
        value = str(value)
    if re.fullmatch(r"[\w.+-]+", value):
        return value
    if re.search(r"[{}\\\n]", value):
        raise StudyError(f"cannot write '{value}' into a bench spec")
    return "{" + value + "}"


class Bench:
    """One bench deck as char/deck.tcl writes it: the spec's lines, and the
    netlist lines (the DUTs' subckts) that the deck includes."""

    def __init__(self, title, corner, netlist, solver=SOLVER, models=None):
        self.lines, self.netlist = [], list(netlist)
        self.add("title", text=title)
        self.add("corner", name=CORNER_NAMES[corner])
        self.add("vdd", volts=VDD)
        self.add("netlist", path="netlist.sp")
        if solver:
            self.add("solver", name=solver)
        if models:
            self.add("models", path=os.path.abspath(models))

    def add(self, keyword, **fields):
        self.lines.append(" ".join([keyword] + [f"{k} {tcl_word(v)}" for k, v in fields.items()]))

    def dut(self, tag, dut):
        self.add("dut", tag=tag, subckt=dut.subckt, ports=dut.ports, output=CELLS[dut.cell]["out"])

    def copy(self, keyword, key, tag, arc, fanout, **fields):
        """A chain, pin probe or AC probe of one arc of DUT TAG."""
        if keyword == "chain":
            fields = dict(sense="negative_unate" if arc.inverting else "positive_unate",
                          fanout=fanout, slew=SOURCE_SLEW, wire=WIRE, **fields)
        elif keyword == "pin":
            fields = dict(fanout=fanout, slew=fields["slew"], wire=WIRE)
        else:
            fields = dict(fanout=fanout, wire=WIRE)
        self.add(keyword, key=key, dut=tag, pin=arc.pin, **fields, static=arc.static)


def render(folder, bench):
    """Write BENCH's netlist and spec into FOLDER and the deck from them with
    `tclsh char/deck.tcl bench`; return the deck's text."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "netlist.sp"), "w") as f:
        f.write("* DUTs of the bench, written by studies/sizing\n" + "\n".join(bench.netlist) + "\n")
    spec = os.path.join(folder, "bench.spec")
    with open(os.path.join(folder, "bench.spec"), "w") as f:
        f.write("# Bench spec, written by studies/sizing; char/deck.tcl bench renders it\n"
                + "\n".join(bench.lines) + "\n")
    deck = os.path.join(folder, "deck.sp")
    proc = subprocess.run(["tclsh", DECK, "bench", spec, deck], capture_output=True, text=True)
    if proc.returncode != 0:
        raise StudyError(f"char/deck.tcl bench {spec}: {(proc.stderr or proc.stdout).strip()}")
    with open(deck) as f:
        return f.read()


def pin_probe(bench, key, tag, arc, fanout, t):
    """Input capacitance: the charge the source gives the pin of a loaded
    copy over each half period, the swing settled.  Its edge takes 25 steps
    from 20 % to 80 %, so that it meets the step rule."""
    bench.copy("pin", key, tag, arc, fanout, slew=25 * t["step"])


def chain_key(tag, arc_index, fanout):
    return f"{tag}a{arc_index}f{fanout}"


def deck(title, corner, duts, t, probes):
    """Every arc and load of each DUT; duts: list of (tag, Dut).  With
    probes the DUT takes VPWR from a source of its own (energy), and under
    FO4 a pin probe runs beside."""
    bench = Bench(title, corner, [line for _, dut in duts for line in dut.text])
    bench.add("window", start=t["t0"], half=t["half"])
    for tag, dut in duts:
        bench.dut(tag, dut)
        for ai, arc in enumerate(CELLS[dut.cell]["arcs"]):
            for n in FANOUTS:
                key = chain_key(tag, ai, n)
                bench.copy("chain", key, tag, arc, n, energy=int(probes))
                if probes and n == 4:
                    pin_probe(bench, key, tag, arc, n, t)
    bench.add("run", step=t["step"], stop=t["stop"])
    return bench


MEAS_RE = re.compile(r"^(\S+)\s*=\s*([-+0-9.eE]+)")


def run_deck(folder, text, pdk_root):
    """Run one deck in FOLDER with one thread; return (exit code, measures).

    Also writes the run's CPU seconds (cpu_seconds) and, when the deck
    prints rusage, its accepted time points (timepoints) into FOLDER."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(text)
    # Remove an earlier run's waveform, so that a run that writes none fails
    if os.path.exists(os.path.join(folder, WAVEFORM)):
        os.remove(os.path.join(folder, WAVEFORM))
    # Use the kit's ngspice init (BSIM nf/W compatibility, no model check)
    shutil.copy(os.path.join(pdk_root, "sky130A/libs.tech/combined/spinit"),
                os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, ".spiceinit"), "a") as f:
        f.write("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    # Keep stderr apart: ngspice buffers stdout, so notes on stderr would
    # split its measure lines
    with open(os.path.join(folder, "ngspice.log"), "w") as log, \
            open(os.path.join(folder, "ngspice.err"), "w") as err:
        proc = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=err, env=env)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = rc = os.waitstatus_to_exitcode(status)
    with open(os.path.join(folder, "cpu_seconds"), "w") as f:
        f.write(f"{usage.ru_utime + usage.ru_stime:.2f}\n")
    res, points = {}, None
    with open(os.path.join(folder, "ngspice.log")) as f:
        for line in f:
            line = line.strip()
            mm = MEAS_RE.match(line)
            if mm:
                try:
                    res[mm.group(1).lower()] = float(mm.group(2))
                except ValueError:
                    pass
            elif line.startswith("Accepted timepoints"):
                points = (points or 0) + int(line.split("=")[1])
    if points is not None:
        with open(os.path.join(folder, "timepoints"), "w") as f:
            f.write(f"{points}\n")
    return rc, res


def run_bench(folder, bench, pdk_root):
    """Render BENCH into FOLDER and run it: (exit code, measures)."""
    return run_deck(folder, render(folder, bench), pdk_root)


class Runs:
    """Runs decks JOBS at a time and keeps each run's folder by stage."""

    def __init__(self, build, pdk_root, jobs):
        self.build, self.pdk_root, self.jobs = build, pdk_root, jobs
        self.pool = ThreadPoolExecutor(jobs)
        self.folders = {}

    def folder(self, stage, name):
        folder = os.path.join(self.build, name)
        self.folders.setdefault(stage, []).append(folder)
        return folder

    def submit(self, stage, name, bench):
        return self.pool.submit(run_bench, self.folder(stage, name), bench, self.pdk_root)

    def submit_fitted(self, stage, name, t, bench_of, read):
        """Run bench_of(t); when read(measures, folder, t) returns a new timing
        as well as figures, or raises StudyError, run once more with the new
        timing (with a half period STRETCH times longer after an error).  The
        future gives (figures, timing of the run that gave them)."""
        def work(t):
            for again in (False, True):
                folder = self.folder(stage, name + ("_again" if again else ""))
                rc, res = run_bench(folder, bench_of(t), self.pdk_root)
                if rc != 0:
                    raise StudyError(f"ngspice exited {rc} in {folder}")
                try:
                    figures, better = read(res, folder, t)
                except StudyError as e:
                    if again:
                        raise
                    figures, better = None, timing(t["half"] * STRETCH, t["step"])
                    print(f"note: {name}: {e}", flush=True)
                if better is None or again:
                    return figures, t
                print(f"note: {name} again with half period {better['half'] * 1e9:g} ns, step "
                      f"{better['step'] * 1e9:.3g} ns", flush=True)
                t = better
        return self.pool.submit(work, t)

    def result(self, future, name):
        rc, res = future.result()
        if rc != 0:
            raise StudyError(f"ngspice exited {rc} on {name} (see its ngspice.log and .err)")
        return res

    def ledger(self):
        """CPU seconds and accepted time points by stage, as table rows; and the total."""
        rows = ["| stage | ngspice runs | CPU s | accepted time points |", "|---|---|---|---|"]
        total, all_points = 0.0, 0
        for stage, folders in self.folders.items():
            cpu = points = 0
            for d in folders:
                with open(os.path.join(d, "cpu_seconds")) as f:
                    cpu += float(f.read())
                if os.path.exists(os.path.join(d, "timepoints")):
                    with open(os.path.join(d, "timepoints")) as f:
                        points += int(f.read())
            total += cpu
            all_points += points
            rows.append(f"| {stage} | {len(folders)} | {cpu:.0f} | {points} |")
        runs = sum(map(len, self.folders.values()))
        rows.append(f"| all | {runs} | {total:.0f} | {all_points} |")
        return rows, total


# ---------------------------------------------------------------- figures

def arc_figures(res, key, probes):
    """One arc under one load; raises StudyError naming a missing measurement.

    A slew whose edge does not reach 20 % or 80 % of VDD within the half
    period is None, and the arc then counts as not rail to rail."""
    names = ["tr", "tf", "v1", "v2"] + (["e1", "e2"] if probes else [])
    missing = [n for n in names if f"{key}_{n}" not in res]
    if missing:
        raise StudyError(f"missing measurement {key}_{missing[0]}")
    g = {n: res.get(f"{key}_{n}") for n in names + ["sir", "sif", "sor", "sof"]}
    high, low = max(g["v1"], g["v2"]), min(g["v1"], g["v2"])
    slews = [g[n] for n in ("sir", "sif", "sor", "sof")]
    f = dict(rise=g["tr"], fall=g["tf"], high=high, low=low,
             in_slew=None if None in slews[:2] else min(slews[:2]),
             out_slew=None if None in slews[2:] else max(slews[2:]),
             settled=high >= (1 - RAIL) * VDD and low <= RAIL * VDD and None not in slews
             and g["tr"] > 0 and g["tf"] > 0)
    if probes:
        # Take charge from the DUT's VPWR over both halves: one rise, one fall
        f["energy"] = -(g["e1"] + g["e2"]) * VDD / 2
    return f


def pin_figures(res, key):
    """Input capacitance from a pin probe, rise and fall; the probe's output
    must have settled at both rails."""
    for n in ("c1", "c2", "p1", "p2"):
        if f"{key}_{n}" not in res:
            raise StudyError(f"missing measurement {key}_{n}")
    ends = sorted((res[f"{key}_p1"], res[f"{key}_p2"]))
    if ends[0] > RAIL * VDD or ends[1] < (1 - RAIL) * VDD:
        raise StudyError(f"pin probe {key} has not settled: output at {ends[0]:.3f} and "
                         f"{ends[1]:.3f} V")
    return dict(cin_rise=-res[f"{key}_c1"] / VDD, cin_fall=res[f"{key}_c2"] / VDD)


def least(values):
    """The least of VALUES, or None when any is None."""
    return None if None in values else min(values)


def load_figures(res, tag, cell, probes):
    """Per fanout: worst rise and fall over the arcs, and each arc."""
    out = {}
    for n in FANOUTS:
        arcs = []
        for ai in range(len(CELLS[cell]["arcs"])):
            key = chain_key(tag, ai, n)
            a = arc_figures(res, key, probes)
            if probes and n == 4:
                a.update(pin_figures(res, key))
            arcs.append(a)
        out_slews = [a["out_slew"] for a in arcs]
        out[n] = dict(rise=max(a["rise"] for a in arcs), fall=max(a["fall"] for a in arcs),
                      in_slew=least([a["in_slew"] for a in arcs]),
                      out_slew=None if None in out_slews else max(out_slews),
                      settled=all(a["settled"] for a in arcs), arcs=arcs)
    return out


def ratio(f):
    return max(f["rise"], f["fall"]) / min(f["rise"], f["fall"])


def worst(f):
    return max(f["rise"], f["fall"])


def verdict(figures, steps):
    """'' when a candidate passes, else why not.

    figures[corner][fanout]: rise, fall, in_slew, settled; steps[corner]:
    the maximum time step of that corner's run."""
    reasons = []
    for corner in CORNERS:
        if not all(figures[corner][n]["settled"] for n in FANOUTS):
            reasons.append(f"not rail to rail at {corner} within the half period")
    if ratio(figures["ss"][4]) > RATIO:
        reasons.append(f"ratio {ratio(figures['ss'][4]):.3f} at ss")
    for corner in CORNERS:
        slew = least([figures[corner][n]["in_slew"] for n in FANOUTS])
        if slew is None:
            reasons.append(f"input slew not measured at {corner}")
        elif steps[corner] > slew / STEPS:
            reasons.append(f"step {steps[corner] * 1e9:g} ns over 1/{STEPS} of "
                           f"{slew * 1e9:.1f} ns at {corner}")
    return "; ".join(reasons)


def choose(rows):
    """The passing row of least delay, or within NEAR of it, of fewest columns.

    rows: dicts with reason ('' = passes), delay (worst arc at ss FO4) and
    columns.  Returns None when no row passes."""
    ok = [r for r in rows if not r["reason"]]
    if not ok:
        return None
    least_delay = min(r["delay"] for r in ok)
    near = [r for r in ok if r["delay"] <= (1 + NEAR) * least_delay]
    return min(near, key=lambda r: (r["columns"], r["delay"]))


def within(measured, reference, low, high):
    """measured / reference within [low, high]."""
    return reference > 0 and low <= measured / reference <= high


# ---------------------------------------------------------------- tables

def ns(x):
    return "-" if x is None else f"{x * 1e9:.1f}"


def ff(x):
    return f"{x * 1e15:.2f}"


def row(cols):
    return "| " + " | ".join(cols) + " |"


def sweep_table(rows, chosen):
    head = ["candidate", "columns", "ss FO4 rise", "ss FO4 fall", "ss FO4 ratio", "ss FO2 rise",
            "ss FO2 fall", "tt FO4 rise", "tt FO4 fall", "tt FO2 rise", "tt FO2 fall",
            "min in slew ss/tt", "passes"]
    out = [row(head), "|" + "---|" * len(head)]
    for r in sorted(rows, key=lambda r: r["delay"]):
        cols = [f"**{r['label']}**" if r is chosen else r["label"], str(r["columns"])]
        if "figures" in r:
            f = r["figures"]
            cols += [ns(f["ss"][4]["rise"]), ns(f["ss"][4]["fall"]), f"{ratio(f['ss'][4]):.2f}",
                     ns(f["ss"][2]["rise"]), ns(f["ss"][2]["fall"]),
                     ns(f["tt"][4]["rise"]), ns(f["tt"][4]["fall"]),
                     ns(f["tt"][2]["rise"]), ns(f["tt"][2]["fall"]),
                     "/".join(ns(least([f[c][n]["in_slew"] for n in FANOUTS])) for c in CORNERS)]
        else:
            cols += ["-"] * 10
        cols.append("yes" if not r["reason"] else "no: " + r["reason"])
        out.append(row(cols))
    return out


def arc_table(cell, figures):
    head = ["arc"] + [f"{c} FO{n} {e}" for c in CORNERS for n in FANOUTS for e in ("rise", "fall")]
    out = [row(head), "|" + "---|" * len(head)]
    for ai, arc in enumerate(CELLS[cell]["arcs"]):
        out.append(row([arc.label] + [ns(figures[c][n]["arcs"][ai][e]) for c in CORNERS
                                      for n in FANOUTS for e in ("rise", "fall")]))
    return out


def pin_capacitance(cell, arcs, pin):
    """Largest rise and fall input capacitance of PIN over the arcs that switch it."""
    own = [a for a, arc in zip(arcs, CELLS[cell]["arcs"]) if arc.pin == pin]
    return max(a["cin_rise"] for a in own), max(a["cin_fall"] for a in own)


def device_table(dut):
    out = ["| device | type | W um, all fingers | L um | fingers | D G S B |",
           "|---|---|---|---|---|---|"]
    for line in dut.text:
        mm = re.match(r"^X(\S+) (\S+ \S+ \S+ \S+) sky130_fd_pr__(\S+) W=(\S+) L=(\S+) nf=(\d+)",
                      line)
        if mm:
            out.append(row([mm.group(1), mm.group(3), mm.group(4), mm.group(5), mm.group(6),
                            mm.group(2)]))
    return out


# ---------------------------------------------------------------- stages

def progress(start, text):
    print(f"== {text} ({time.time() - start:.0f}s)", flush=True)


def sweep(runs, wiring, start):
    """Every candidate of every topology at ss and tt, one deck per topology
    and corner; rows per cell."""
    jobs = []
    for t in TOPOLOGIES:
        duts = [(f"c{i}", schematic_dut(t, p, wiring[t.name], f"c{i}"))
                for i, p in enumerate(t.candidates)]
        for corner in CORNERS:
            name = "sweep_" + re.sub(r"\W+", "_", t.name) + "_" + corner
            bench = deck(f"sizing sweep {t.name} {CORNER_NAMES[corner]}", corner, duts,
                         timing(*t.timing[corner]), False)
            jobs.append((t, corner, name, runs.submit("sweep", name, bench)))
    progress(start, f"sweep: {len(jobs)} ngspice runs, {runs.jobs} at a time")
    res = {}
    for t, corner, name, future in jobs:
        res[(t.name, corner)] = runs.result(future, name)
        progress(start, f"sweep: {name} done")
    rows = {}
    for t in TOPOLOGIES:
        steps = {c: t.timing[c][1] for c in CORNERS}
        for i, p in enumerate(t.candidates):
            r = dict(topology=t, p=p, columns=t.columns(p), label=t.label(p))
            try:
                r["figures"] = {c: load_figures(res[(t.name, c)], f"c{i}", t.cell, False)
                                for c in CORNERS}
            except StudyError as e:
                r.update(reason=str(e), delay=math.inf)
            else:
                r.update(reason=verdict(r["figures"], steps), delay=worst(r["figures"]["ss"][4]))
            rows.setdefault(t.cell, []).append(r)
    return rows


def input_capacitance(runs, items, start):
    """Each (name, Topology, Dut) item's input capacitance per arc under FO4
    at ss, from pin probes alone (one stage: half the sweep's half period)."""
    t = timing(max(topo.timing["ss"][0] for _, topo, _ in items) / 2,
               min(topo.timing["ss"][1] for _, topo, _ in items))
    bench = Bench(f"sizing input capacitance {CORNER_NAMES['ss']}", "ss",
                  [line for _, _, dut in items for line in dut.text])
    bench.add("window", start=t["t0"], half=t["half"])
    for k, (name, _, dut) in enumerate(items):
        bench.dut(f"d{k}", dut)
        for ai, arc in enumerate(CELLS[dut.cell]["arcs"]):
            pin_probe(bench, f"d{k}a{ai}", f"d{k}", arc, 4, t)
    bench.add("run", step=t["step"], stop=t["stop"])
    folder = "input_capacitance_ss"
    res = runs.result(runs.submit("input capacitance", folder, bench), folder)
    out = {name: [pin_figures(res, f"d{k}a{ai}") for ai in range(len(CELLS[dut.cell]["arcs"]))]
           for k, (name, _, dut) in enumerate(items)}
    progress(start, "input capacitance: done")
    return out


def sites(cell, netlists, lef_dir):
    """The cell's width in unithd sites from SIZE in its LEF, and the LEF's path."""
    for path in (os.path.join(netlists, cell + ".lef"), os.path.join(lef_dir, cell + ".lef")):
        if os.path.isfile(path):
            break
    else:
        raise StudyError(f"no LEF of {cell} in {netlists} or {lef_dir}")
    with open(path) as f:
        mm = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", f.read(), re.M)
    if not mm:
        raise StudyError(f"{path}: no SIZE line")
    n = float(mm.group(1)) / SITE
    if abs(n - round(n)) > 1e-6:
        raise StudyError(f"{path}: width {mm.group(1)} is not a whole number of sites")
    return round(n), path


def refit(t, loads):
    """A timing for a second run, or None when T fits: a half period STRETCH
    times longer when an output has not settled, a step under 1/STEPS of the
    fastest input slew when it is over."""
    half, step = t["half"], t["step"]
    if not all(g["settled"] for g in loads):
        half *= STRETCH
    slew = least([g["in_slew"] for g in loads])
    if slew is not None and step > slew / STEPS:
        step = 0.9 * slew / STEPS
    return None if (half, step) == (t["half"], t["step"]) else timing(half, step)


def extracted_runs(runs, netlists, cells, start):
    """Each cell's extracted netlist through the bench with probes, at ss and
    tt, at first with the longest half period and the coarsest step of the
    cell's topologies; refitted once when that does not fit (slow cells such
    as those of 5dafbef, or fast edges)."""
    def submit(cell, corner):
        dut = extracted_dut(cell, os.path.join(netlists, cell + ".spice"))
        first = timing(*cell_timing(cell)[corner])

        def bench_of(t):
            return deck(f"sizing extracted {cell} {CORNER_NAMES[corner]}", corner, [("d", dut)], t,
                        True)

        def read(res, folder, t):
            f = load_figures(res, "d", cell, True)
            return f, refit(t, [f[n] for n in FANOUTS])
        return runs.submit_fitted("extracted", f"extracted_{cell}_{corner}", first, bench_of, read)

    jobs = [(cell, corner, submit(cell, corner)) for cell in cells for corner in CORNERS]
    progress(start, f"extracted: {len(jobs)} benches")
    out = {}
    for cell, corner, future in jobs:
        f, t = future.result()
        out.setdefault(cell, {})[corner] = dict(f, timing=t)
    progress(start, "extracted: done")
    return out


def extracted_stage(runs, netlists, lef_dir, cells, start):
    """The extracted netlists through the same bench; report lines and failures."""
    size = {cell: sites(cell, netlists, lef_dir) for cell in cells}
    figures = extracted_runs(runs, netlists, cells, start)
    out = [f"Netlists from `{netlists}`; every copy in the bench is extracted.  Energy per "
           "output transition: charge from the DUT's own VPWR over one output rise and one "
           "fall, times VDD, halved, the largest over the arcs; it includes charging the load "
           "(fan-out gates and 1 fF wire).  Input capacitance per pin: charge from the ideal "
           "source that drives the pin of a copy under FO4 over the swing, rise/fall, the "
           "largest over the arcs that switch the pin; it does not depend on the load once the "
           "swing has settled.", ""]
    head = ["cell", "sites", "corner", "FO", "rise ns", "fall ns", "ratio", "out slew ns",
            "energy fJ", "C in rise/fall fF", "step ns"]
    out += [row(head), "|" + "---|" * len(head)]
    fail = []
    for cell in cells:
        for c in CORNERS:
            t = figures[cell][c]["timing"]
            for n in FANOUTS:
                g = figures[cell][c][n]
                if not g["settled"]:
                    fail.append(f"{cell} not rail to rail at {c} FO{n}")
                pins = ", ".join("{} {}/{}".format(pin, *map(ff, pin_capacitance(
                    cell, figures[cell][c][4]["arcs"], pin))) for pin in inputs(cell))
                out.append(row([cell, str(size[cell][0]), c, str(n), ns(g["rise"]),
                                ns(g["fall"]), f"{ratio(g):.2f}", ns(g["out_slew"]),
                                f"{max(a['energy'] for a in g['arcs']) * 1e15:.2f}",
                                pins if n == 4 else "", f"{t['step'] * 1e9:g}"]))
            fastest = least([figures[cell][c][n]["in_slew"] for n in FANOUTS])
            if fastest is None or t["step"] > fastest / STEPS:
                fail.append(f"{cell} at {c}: step {t['step'] * 1e9:g} ns over 1/{STEPS} of "
                            f"input slew {ns(fastest)} ns")
    out += [""] + [f"Sites of {cell} from {size[cell][1]}." for cell in cells]
    for cell in cells:
        for c in CORNERS:
            t, first = figures[cell][c]["timing"], timing(*cell_timing(cell)[c])
            if (t["half"], t["step"]) != (first["half"], first["step"]):
                out.append(f"{cell} at {c} ran again, with half period {t['half'] * 1e9:g} ns "
                           f"and step {t['step'] * 1e9:.3g} ns, after "
                           f"{first['half'] * 1e9:g} ns and {first['step'] * 1e9:g} ns.")
    for cell in cells:
        out += ["", f"{cell}, extracted, per arc (ns):", ""] + arc_table(cell, figures[cell])
    return out, fail


def check_deck(dut, corner, t):
    """ag_inv_1 under FO4 with probes, run with timing T (labelled m), its
    input and output written, and at a quarter of its step (labelled q);
    and a further loaded copy's small-signal capacitance at 101 levels
    across the swing."""
    arc = CELLS[dut.cell]["arcs"][0]
    bench = Bench(f"sizing check {dut.cell} {CORNER_NAMES[corner]}", corner, dut.text)
    bench.add("window", start=t["t0"], half=t["half"])
    bench.dut("d", dut)
    bench.copy("chain", CHECK_KEY, "d", arc, 4, energy=1)
    pin_probe(bench, CHECK_KEY, "d", arc, 4, t)
    bench.copy("ac", CHECK_KEY + "a", "d", arc, 4)
    bench.add("run", label="m", step=t["step"], stop=t["stop"],
              write=[WAVEFORM, *check_nodes()])
    bench.add("run", label="q", step=t["step"] / 4, stop=t["stop"])
    # Take the capacitance at 1 Hz, far below the output pole even at ss
    levels = " ".join(f"{VDD * k / 100:.6g}" for k in range(101))
    source = f"V{CHECK_KEY}apin"
    for line in (f"foreach level {levels}", f"  alter {source} dc = $level", "  ac lin 1 1 1",
                 f"  let cap = -imag({source}#branch) / (2*pi)", '  echo "ac $level $&cap"',
                 "  destroy", "end"):
        bench.add("control", line=line)
    return bench


def check_nodes():
    """The DUT's input and output in the check deck."""
    return f"{CHECK_KEY}in", f"{CHECK_KEY}out"


def read_waveform(path, nodes):
    """Times and each node's voltages from an ngspice wrdata file written
    with wr_singlescale and wr_vecnames; anything else in it fails."""
    if not os.path.isfile(path):
        raise StudyError(f"{path}: missing (the check run writes it)")
    names = ["time"] + [f"v({n})" for n in nodes]
    rows = []
    with open(path) as f:
        head = f.readline().split()
        if head != names:
            raise StudyError(f"{path}:1: columns '{' '.join(head)}', expected "
                             f"'{' '.join(names)}'")
        for number, line in enumerate(f, 2):
            try:
                fields = [float(x) for x in line.split()]
                if len(fields) != len(names) or not all(map(math.isfinite, fields)):
                    raise ValueError
                if rows and fields[0] < rows[-1][0]:
                    raise ValueError
            except ValueError:
                raise StudyError(f"{path}:{number}: cannot read '{line.strip()}'") from None
            rows.append(fields)
    if len(rows) < 2:
        raise StudyError(f"{path}: {len(rows)} time points")
    return [r[0] for r in rows], [[r[k] for r in rows] for k in range(1, len(names))]


def crossings(times, volts, level):
    """The times at which VOLTS passes LEVEL going up (rise) and down (fall),
    by linear interpolation between the samples."""
    out = {"rise": [], "fall": []}
    for k in range(1, len(times)):
        v0, v1 = volts[k - 1], volts[k]
        for edge, passes in (("rise", v0 < level <= v1), ("fall", v0 > level >= v1)):
            if passes:
                out[edge].append(times[k - 1] + (level - v0) / (v1 - v0)
                                 * (times[k] - times[k - 1]))
    return out


def waveform_delays(path, inverting):
    """FO4 rise and fall delay (output edges) of the check run from the first
    50 % crossing of each edge of its written DUT input and output."""
    nodes = check_nodes()
    times, volts = read_waveform(path, nodes)
    found = {}
    for node, v in zip(nodes, volts):
        found[node] = crossings(times, v, VDD / 2)
        for edge in ("rise", "fall"):
            if not found[node][edge]:
                raise StudyError(f"{path}: v({node}) has no {edge} through {VDD / 2:g} V")
    din, dout = (found[n] for n in nodes)
    cause = {"rise": "fall", "fall": "rise"} if inverting else {"rise": "rise", "fall": "fall"}
    return {edge: dout[edge][0] - din[cause[edge]][0] for edge in ("rise", "fall")}


def check_figures(log, waveform, res, out_wiring, step):
    """The four comparisons of a check run of ag_inv_1: report lines and
    failures.  WAVEFORM: the run's written DUT input and output; OUT_WIRING:
    the DUT's own wiring on its output, F; STEP: the run's maximum time step."""
    levels = []
    with open(log) as f:
        for line in f:
            mm = re.match(r"^ac (\S+) (\S+)$", line.strip())
            if mm:
                levels.append((float(mm.group(1)), float(mm.group(2))))
    if len(levels) != 101:
        raise StudyError(f"{log}: {len(levels)} AC points, expected 101")
    coarse = arc_figures(res, "m" + CHECK_KEY, True)
    fine = arc_figures(res, "q" + CHECK_KEY, True)
    coarse.update(pin_figures(res, "m" + CHECK_KEY))
    if not coarse["settled"]:
        raise StudyError(f"{log}: the check's output has not settled")
    ac = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(levels, levels[1:])) / VDD
    hand = (4 * coarse["cin_rise"] + WIRE + out_wiring) * VDD ** 2 / 2
    lines = [f"FO4 at the sweep's step: rise {ns(coarse['rise'])} ns, fall {ns(coarse['fall'])} ns."]
    fail = []

    def judge(name, ok, text):
        lines.append(f"check {name}: {text}: {'ok' if ok else 'FAIL'}")
        if not ok:
            fail.append(name)

    tol = CIN_TOLERANCE
    judge("input capacitance", within(coarse["cin_rise"], ac, 1 - tol, 1 + tol)
          and within(coarse["cin_fall"], ac, 1 - tol, 1 + tol),
          f"transient rise {ff(coarse['cin_rise'])} fF, fall {ff(coarse['cin_fall'])} fF; AC "
          f"integrated over the swing {ff(ac)} fF (at mid-rail {ff(levels[50][1])} fF); "
          f"limit {tol:.0%}")
    low, high = ENERGY_RANGE
    judge("energy", within(coarse["energy"], hand, low, high),
          f"measured {coarse['energy'] * 1e15:.3f} fJ; (4 x {ff(coarse['cin_rise'])} fF + 1 fF "
          f"wire + {ff(out_wiring)} fF output wiring) x VDD^2 / 2 = {hand * 1e15:.3f} fJ; "
          f"ratio {coarse['energy'] / hand:.3f}, limit {low} to {high}")
    tol = STEP_TOLERANCE
    judge("time step", within(coarse["rise"], fine["rise"], 1 - tol, 1 + tol)
          and within(coarse["fall"], fine["fall"], 1 - tol, 1 + tol),
          f"FO4 rise {ns(coarse['rise'])} / {ns(fine['rise'])} ns, fall {ns(coarse['fall'])} / "
          f"{ns(fine['fall'])} ns at the step / a quarter of it; limit {tol:.0%}")
    wave = waveform_delays(waveform, CELLS["ag_inv_1"]["arcs"][0].inverting)
    limit = CROSSING_STEPS * step
    judge("waveform crossings", all(abs(coarse[e] - wave[e]) <= limit for e in ("rise", "fall")),
          f"FO4 rise {ns(coarse['rise'])} / {ns(wave['rise'])} ns, fall {ns(coarse['fall'])} / "
          f"{ns(wave['fall'])} ns from the measure lines / the 50 % crossings of the written "
          f"waveform; limit {CROSSING_STEPS} time steps ({limit * 1e9:.3g} ns)")
    return lines, fail


def check(runs, dut, out_wiring, corner, start):
    """The second simulations at the sweep's timing of ag_inv_1; once more
    with a half period STRETCH times longer when the cell has not settled."""
    def read(res, folder, t):
        return check_figures(os.path.join(folder, "ngspice.log"),
                             os.path.join(folder, WAVEFORM), res, out_wiring, t["step"]), None

    (lines, fail), t = runs.submit_fitted(
        "check", f"check_{dut.cell}_{corner}", timing(*topology("inv").timing[corner]),
        lambda t: check_deck(dut, corner, t), read).result()
    lines.append(f"(half period {t['half'] * 1e9:g} ns, step {t['step'] * 1e9:g} ns)")
    progress(start, "check: done")
    return lines, fail


def cdl_sizes(path):
    """ag_inv_1's sizes from its CDL."""
    p = {}
    with open(path) as f:
        for line in f:
            mm = re.match(r"^XM(N|P)\S* .* L=(\S+) W=(\S+) nf=(\d+)", line)
            if mm:
                nf = int(mm.group(4))
                if mm.group(1) == "N":
                    p.update(ln=float(mm.group(2)), nn=nf)
                else:
                    p.update(wp=float(mm.group(3)) / nf, np=nf)
    if set(p) != {"ln", "nn", "wp", "np"}:
        raise StudyError(f"{path}: cannot read both devices")
    return p


# ---------------------------------------------------------------- study

BENCH = f"""## Bench

Decks from `char/deck.tcl bench`, the characteriser's deck writer.

- Corners {CORNER_NAMES['ss']} and {CORNER_NAMES['tt']} of the locked limits, the
  kit's combined ngspice library; the characteriser's head and solver options,
  with the {SOLVER.upper()} solver; one thread a run.
- A source drives a copy of the cell, which drives a second copy (the driver);
  the driver drives the DUT and fan-out - 1 more copies, the DUT drives fan-out
  copies (FO2 and FO4), each on the input that switches.  The source's edges
  have the characteriser's input shape, 20 % to 80 % in
  {SOURCE_SLEW * 1e9:g} ns; the DUT sees the edge its own chain makes.  Each
  of the three driven outputs carries a routed wire of {WIRE * 1e15:g} fF to
  ground (the review probe's figure for a net, architecture section 9).  Other
  inputs sit at their non-controlling value; xor2 has four arcs, each input
  with the other at 0 and at 1.
- Delay from 50 % of VDD at the DUT input to 50 % at its output; rise and fall
  name the output edge; a cell's figure is the worst rise and the worst fall
  over its arcs.  Transitions 20 % to 80 %.
- Wiring at schematic level: every signal net of a candidate carries, lumped to
  ground, the sum of the Cw lines touching that net in the drawn cell's
  extraction.
- Passes: settled within {RAIL:.0%} of each rail at the end of each half
  period at tt and ss; worst rise over worst fall (or the inverse) at most
  {RATIO} at ss FO4; maximum time step at most 1/{STEPS} of the fastest DUT
  input transition at each corner.
- Choice: among passing candidates, the least worst-arc delay at ss FO4; among
  those within {NEAR:.0%} of it, the fewest poly columns, then the lesser delay.
  Poly columns count the gate columns a cell needs, one nfet and one pfet
  finger a column.
"""


def study(a, runs, start):
    report, fail = [], []
    wiring, mean = study_wiring(a.netlists)
    note = ("wiring of the undrawn xor2 topologies estimated as the mean of the drawn cells' "
            "nets of each kind: " + ", ".join(f"{k} {ff(v)} fF" for k, v in mean.items()))
    print(f"note: {note}")
    report += ["## Wiring", "",
               "Each signal net of a candidate carries, lumped to ground, the sum of the Cw lines "
               f"that touch it in the drawn cell's extraction (`{a.netlists}`).", "",
               "| topology | source | per net, fF |", "|---|---|---|"]
    for t in TOPOLOGIES:
        source = {"extracted": f"{a.netlists}/{t.cell}.spice",
                  "old": "ag_xor2_1 extracted at 5dafbef", "estimate": "estimate"}[t.wiring]
        report.append(row([t.name, source, ", ".join(f"{n} {ff(c)}"
                                                     for n, c in wiring[t.name].items())]))
    report += ["", f"Note: {note}.", ""]
    progress(start, "wiring read")

    rows = sweep(runs, wiring, start)
    best = {}
    for t in TOPOLOGIES:
        mine = [r for r in rows[t.cell] if r["topology"] is t]
        best[t.name] = choose(mine) or min(mine, key=lambda r: r["delay"])
    xor = [t for t in TOPOLOGIES if t.cell == "ag_xor2_1"]
    cin = input_capacitance(runs, [(t.name, t, schematic_dut(t, best[t.name]["p"], wiring[t.name],
                                                             f"b{k}"))
                                   for k, t in enumerate(xor)], start)

    for cell, cell_rows in rows.items():
        pick = choose(cell_rows)
        report += [f"## {cell}", ""]
        if pick is None:
            fail.append(f"no candidate of {cell} passes")
            report += ["No candidate passes.", ""]
        else:
            f = pick["figures"]
            report += [f"Chosen: {pick['label']} ({pick['topology'].name}, {pick['columns']} poly "
                       f"columns): worst arc at ss FO4 {ns(pick['delay'])} ns, ratio "
                       f"{ratio(f['ss'][4]):.2f}; tt FO4 {ns(worst(f['tt'][4]))} ns.", ""]
            report += device_table(schematic_dut(pick["topology"], pick["p"], {}, "d")) + [""]
            report += ["Per arc (ns):", ""] + arc_table(cell, f) + [""]
        steps = "; ".join(f"{t.name} " + ", ".join(
            f"{c} {t.timing[c][0] * 1e9:g}/{t.timing[c][1] * 1e9:g}" for c in CORNERS)
            for t in TOPOLOGIES if t.cell == cell)
        report += [f"Candidates by worst arc at ss FO4, in ns (half period/maximum time step, "
                   f"ns: {steps}):", ""]
        report += sweep_table(cell_rows, pick) + [""]

    head = ["topology", "best candidate", "columns", "ss FO4 worst ns", "ss FO4 ratio",
            "tt FO4 worst ns", "C A rise/fall fF ss", "C B rise/fall fF ss", "passing"]
    report += ["## xor2 topologies", "", "Each topology's best candidate (its choice by the same "
               "rule, or its least delay when none passes).  Input capacitance under FO4, the "
               "largest over the other input's two values.  In the pass-gate xor2, pin B also "
               "drives the pass gates' sources, so its load includes Z and the restoring "
               "inverter's gate whenever a pass gate conducts.", "",
               row(head), "|" + "---|" * len(head)]
    for t in xor:
        b = best[t.name]
        passing = sum(1 for r in rows[t.cell] if r["topology"] is t and not r["reason"])
        pins = ["{}/{}".format(*map(ff, pin_capacitance(t.cell, cin[t.name], pin)))
                for pin in ("A", "B")]
        f = b.get("figures")
        report.append(row([t.name, b["label"], str(b["columns"]),
                           ns(worst(f["ss"][4])) if f else "-",
                           f"{ratio(f['ss'][4]):.2f}" if f else "-",
                           ns(worst(f["tt"][4])) if f else "-", *pins,
                           f"{passing} of {len(t.candidates)}"]))
    report.append("")

    inv = choose(rows["ag_inv_1"])
    if inv is not None:
        t = inv["topology"]
        lines, why = check(runs, schematic_dut(t, inv["p"], wiring[t.name], "d"),
                           wiring[t.name]["Y"], "ss", start)
        report += ["## Second simulations (chosen ag_inv_1 with its wiring, ss, FO4)", ""]
        report += lines + [""]
        fail += [f"check {w}" for w in why]
    return report, fail


def extracted(a, runs, start):
    """The extracted stage on a folder, and the check on its ag_inv_1."""
    lines, fail = extracted_stage(runs, a.folder, a.lef, a.cells, start)
    report = ["## Extracted cells", ""] + lines + [""]
    if "ag_inv_1" in a.cells:
        path = os.path.join(a.folder, "ag_inv_1.spice")
        lines, why = check(runs, extracted_dut("ag_inv_1", path), read_wiring(path)["Y"], "ss",
                           start)
        report += ["## Second simulations (extracted ag_inv_1, ss, FO4)", ""] + lines + [""]
        fail += [f"check {w}" for w in why]
    return report, fail


def commit():
    """The commit of the tree, marked when the tree has changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True, cwd=ROOT).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True, cwd=ROOT).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Sizing study at 0.5 V: the candidates of ag_inv_1, ag_nand2_1 and\n"
                    "three xor2 circuits at ss and tt under FO2 and FO4, and second\n"
                    "simulations of an ag_inv_1.  Needs PDK_ROOT, ngspice and tclsh on PATH.",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog="""modes:
  study      sweep the candidates at schematic level, each net with the wiring of
             the drawn cell's extraction in --netlists; pick per cell the least
             worst-arc delay at ss under FO4 and a 1 fF wire; check the chosen
             ag_inv_1 (`make sizing`)
  extracted  put the extracted netlists in FOLDER (CELL.spice, beside CELL.lef or
             with --lef) through the same bench, then check its ag_inv_1
             (`make sizing-extracted` gives FOLDER build/extracted)
  check      check ag_inv_1 alone at --corner: from FOLDER/ag_inv_1.spice, or
             from the committed CDL without wiring

Each ngspice run has a folder of its own under --build; the report goes to
stdout and to BUILD/summary.md (study) or BUILD/MODE.md.  The exit status is
1 when a check fails or a run cannot be made.""")
    ap.add_argument("mode", choices=["study", "extracted", "check"])
    ap.add_argument("folder", nargs="?", help="a folder of extracted netlists CELL.spice")
    ap.add_argument("--build", default="build/sizing", help="the runs' folder (%(default)s)")
    ap.add_argument("--netlists", default=os.path.join(ROOT, "build", "extracted"),
                    help="the extracted netlists whose wiring study reads")
    ap.add_argument("--lef", default=os.path.join(ROOT, "lef"),
                    help="LEF folder when the netlists' folder has none")
    ap.add_argument("--cells", nargs="*", default=list(CELLS),
                    help="the cells extracted runs (all three)")
    ap.add_argument("--corner", default="tt", choices=CORNERS, help="check's corner (tt)")
    ap.add_argument("--jobs", type=int, default=JOBS,
                    help="ngspice runs at once (%(default)s)")
    a = ap.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("sizing.py: PDK_ROOT is not set", file=sys.stderr)
        return 1
    for tool in ("ngspice", "tclsh"):
        if shutil.which(tool) is None:
            print(f"sizing.py: {tool} not found", file=sys.stderr)
            return 1
    start = time.time()
    runs = Runs(os.path.abspath(a.build), pdk_root, a.jobs)
    report = [f"# Sizing study, {a.mode}", "",
              f"`sizing.py {' '.join(sys.argv[1:] if argv is None else argv)}` at commit "
              f"{commit()}, ngspice with the kit at `{pdk_root}`.", "", BENCH]
    try:
        if a.mode == "study":
            lines, fail = study(a, runs, start)
        elif a.mode == "extracted":
            if not a.folder:
                raise StudyError("extracted: name the folder of extracted netlists")
            lines, fail = extracted(a, runs, start)
        elif a.folder:
            path = os.path.join(a.folder, "ag_inv_1.spice")
            lines, fail = check(runs, extracted_dut("ag_inv_1", path), read_wiring(path)["Y"],
                                a.corner, start)
        else:
            dut = schematic_dut(topology("inv"), cdl_sizes(os.path.join(ROOT, "cdl", "ag_inv_1.cdl")),
                                {}, "d")
            lines, fail = check(runs, dut, 0.0, a.corner, start)
    except StudyError as e:
        print(f"sizing.py: {e}", file=sys.stderr)
        return 1
    rows, total = runs.ledger()
    text = "\n".join(report + lines + ["## CPU", ""] + rows)
    print(text)
    os.makedirs(a.build, exist_ok=True)
    with open(os.path.join(a.build, "summary.md" if a.mode == "study" else f"{a.mode}.md"),
              "w") as f:
        f.write(text + "\n")
    for w in fail:
        print(f"sizing.py: FAIL: {w}", file=sys.stderr)
    progress(start, f"{a.mode}: {'FAILED' if fail else 'done'}, ngspice {total / 60:.1f} "
             "CPU-minutes")
    return 1 if fail else 0


if __name__ == "__main__":
    sys.exit(main())
