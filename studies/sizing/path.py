#!/usr/bin/env python3
"""Flop-adder-flop path probe at ss"""

import argparse
import math
import os
import resource
import subprocess
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

# Keep the source tree free of bytecode
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sizing import CORNER_NAMES, Bench, StudyError, fet, read_wiring, render, run_deck

VDD = 0.5
CORNERS = ("ss", "tt")
PERIOD = 2000e-9           # the accumulator's clock at ss (architecture section 8)
LEDGER = 1800e-9           # the ledger's target, 10 % left for extraction
ROUTED_WIRE = 1e-15        # each net between cells, lumped at its driver
# The clock pins of the block on its one clock driver: nine input flops (in
# and clr), eight accumulator flops and the carry out's ag_tdl_1
CLOCK_PINS = 18
GROWTH = 0.10              # setup: CLK-to-Q grown by at most 10 %
STEPS = 8                  # bisection steps of the setup search
DECIDED = (0.1, 0.9)       # a logic value lies below 10 % or above 90 % of VDD
SKEW_SHARE = 0.10          # skew allowance, a share of the clock insertion delay
FIRST_EDGE = 1210e-9       # 50 % point of the clock source's first rising edge
SLEW = 12e-9               # 20 %-80 % of the ideal sources' edges
LEAD = 10e-9               # measures of an edge start this long before its 50 % point
# Ask char/deck.tcl's head for KLU: (c)'s path deck at ss took 67 CPU seconds
# with it and 100 without, its crossings the same
SOLVER = "klu"
LAUNCHES = {"rise": 0, "fall": 2}   # clock edges that launch the path's rise and fall
SAMPLE = 50e-9             # logic values are read this long before an edge
# Halving these steps moved no arrival by more than 2 ns at ss and 1 ns at tt
MAXSTEP = {"ss": 10e-9, "tt": 5e-9}
# Setup search, source times relative to the capturing edge of the clock
# source: the early reference and the bracket's early and late ends
SETUP_REFERENCE = -1000e-9
SETUP_BRACKET = (-700e-9, 500e-9)
JOBS = 3                   # ngspice runs at once (house rule)

NMOS = "sky130_fd_pr__nfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8"

# Cell sizes of the cells not drawn yet: per cell and device group (finger
# W um, L um, fingers).  A pfet has 3 fingers alone in its pull-up
# (inverter), 2 where two share the pull-up in parallel (nand2), and twice
# that, 4, where two are in series on the way to the output; every nfet is
# one finger at L 0.35.  The drawn cells (DRAWN) take their devices from
# their committed CDL instead, so the probe follows the rule table.
NFET = (0.42, 0.35, 1)
SIZES = {
    "nor2": {"n": NFET, "p": (0.55, 0.15, 4)},
    "a21oi": {"n": NFET, "p": (0.55, 0.15, 4)},
    "o21ai": {"n": NFET, "p_series": (0.55, 0.15, 4), "p_alone": (0.55, 0.15, 2)},
    "a22oi": {"n": NFET, "p": (0.55, 0.15, 4)},
    # ag_inv_4 of architecture section 9: four times the inverter
    "clock": {"n": (0.42, 0.35, 4), "p": (0.55, 0.15, 12)},
    # Keepers only hold their node, so they stay at one finger a device
    "dfxtp": {"clock_n": NFET, "clock_p": (0.55, 0.15, 3), "pass_n": NFET,
              "pass_p": (0.55, 0.15, 3), "forward_n": NFET, "forward_p": (0.55, 0.15, 3),
              "keep_n": NFET, "keep_p": (0.55, 0.15, 1)},
}
SIZES["dfxbp"] = dict(SIZES["dfxtp"])

# Library names of the probe's cells; the twelve of architecture section 9
LIBRARY = {"inv": "ag_inv_1", "nand2": "ag_nand2_1", "nor2": "ag_nor2_1",
           "a21oi": "ag_a21oi_1", "o21ai": "ag_o21ai_1", "a22oi": "ag_a22oi_1",
           "xor2": "ag_xor2_1", "clock": "ag_inv_4", "dfxtp": "ag_dfxtp_1",
           "dfxbp": "ag_dfxbp_1"}
TWELVE = {"ag_dfxtp_1", "ag_edfxtp_1", "ag_tdl_1", "ag_or4_1", "ag_conb_1", "ag_inv_4",
          "ag_buf_2", "ag_xor2_1", "ag_nand2_1", "ag_nor2_1", "ag_a21oi_1", "ag_inv_1"}
EXTRACTED = {"inv": "ag_inv_1", "nand2": "ag_nand2_1", "xor2": "ag_xor2_1"}
RAILS = ("VGND", "VNB", "VPB", "VPWR")


class PathError(Exception):
    pass


# ---------------------------------------------------------------- cells
# A device: (name, "n" or "p", drain, gate, source, size group)

def inv_body():
    return [("MN", "n", "Y", "A", "VGND", "n"), ("MP", "p", "Y", "A", "VPWR", "p")]


def nor2_body():
    return [("MNA", "n", "Y", "A", "VGND", "n"), ("MNB", "n", "Y", "B", "VGND", "n"),
            ("MPB", "p", "pn", "B", "VPWR", "p"), ("MPA", "p", "Y", "A", "pn", "p")]


def a21oi_body():
    return [("MNA1", "n", "Y", "A1", "na", "n"), ("MNA2", "n", "na", "A2", "VGND", "n"),
            ("MNB1", "n", "Y", "B1", "VGND", "n"),
            ("MPA1", "p", "pa", "A1", "VPWR", "p"), ("MPA2", "p", "pa", "A2", "VPWR", "p"),
            ("MPB1", "p", "Y", "B1", "pa", "p")]


def o21ai_body():
    return [("MNA1", "n", "nb", "A1", "VGND", "n"), ("MNA2", "n", "nb", "A2", "VGND", "n"),
            ("MNB1", "n", "Y", "B1", "nb", "n"),
            ("MPA1", "p", "pa", "A1", "VPWR", "p_series"),
            ("MPA2", "p", "Y", "A2", "pa", "p_series"),
            ("MPB1", "p", "Y", "B1", "VPWR", "p_alone")]


def a22oi_body():
    return [("MNA1", "n", "Y", "A1", "na", "n"), ("MNA2", "n", "na", "A2", "VGND", "n"),
            ("MNB1", "n", "Y", "B1", "nb", "n"), ("MNB2", "n", "nb", "B2", "VGND", "n"),
            ("MPA1", "p", "pa", "A1", "VPWR", "p"), ("MPA2", "p", "pa", "A2", "VPWR", "p"),
            ("MPB1", "p", "Y", "B1", "pa", "p"), ("MPB2", "p", "Y", "B2", "pa", "p")]


def drawn_body(cell, folder=None):
    """A drawn cell's devices from its committed CDL, each with its own
    size (finger W, L, fingers) in place of a size group."""
    path = os.path.join(folder or os.path.join(ROOT, "cdl"), cell + ".cdl")
    if not os.path.exists(path):
        raise PathError(f"{path} is missing")
    devices = []
    with open(path) as f:
        for number, line in enumerate(f, 1):
            words = line.split()
            if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
                continue
            where = f"{path}:{number}: cannot read '{line.strip()}'"
            if not words[0].startswith("X") or len(words) != 10:
                raise PathError(where)
            name, d, g, s, b, model = words[:6]
            try:
                size = dict(w.split("=", 1) for w in words[6:])
                w, l, nf, m = (float(size["W"]), float(size["L"]), int(size["nf"]),
                               int(size["m"]))
            except (ValueError, KeyError):
                raise PathError(where)
            kind = {NMOS: "n", PMOS: "p"}.get(model)
            if kind is None or m != 1 or nf < 1 or b != ("VNB" if kind == "n" else "VPB"):
                raise PathError(where)
            devices.append((name, kind, d, g, s, (round(w / nf, 4), l, nf)))
    if not devices:
        raise PathError(f"{path} has no device")
    return devices


def gate_pair(tag, out, gate, group):
    """An inverter from gate to out."""
    return [(f"MN{tag}", "n", out, gate, "VGND", f"{group}_n"),
            (f"MP{tag}", "p", out, gate, "VPWR", f"{group}_p")]


def transmission(tag, a, b, ngate, pgate, group):
    """A transmission gate between a and b."""
    return [(f"MN{tag}", "n", a, ngate, b, f"{group}_n"),
            (f"MP{tag}", "p", a, pgate, b, f"{group}_p")]


def flop_body(dual):
    """Static positive-edge master-slave flop, drawn for this probe only.

    Transmission gates, because a clocked inverter stacks two pfets (the
    slowest structure at ss) and a gated keeper is off while its latch is
    written, so no keeper size can block the write."""
    devices = []
    # Make the one local clock stage
    devices += gate_pair("CK", "ckn", "CLK", "clock")
    # Pass D into the master while CLK is low
    devices += transmission("M", "D", "m", "ckn", "CLK", "pass")
    # Drive the master's output
    devices += gate_pair("MF", "mb", "m", "forward")
    # Keep the master while CLK is high; with Q_N its keeper also feeds the second slave
    devices += gate_pair("MK", "mk", "mb", "forward" if dual else "keep")
    devices += transmission("MKG", "mk", "m", "CLK", "ckn", "keep")
    # Pass the master into the slave while CLK is high; Q comes from the slave directly
    devices += transmission("S", "mb", "s", "CLK", "ckn", "pass")
    devices += gate_pair("SF", "Q", "s", "forward")
    devices += gate_pair("SK", "sk", "Q", "keep")
    devices += transmission("SKG", "sk", "s", "ckn", "CLK", "keep")
    if dual:
        # Give Q_N its own slave, fed from the master's keeper
        devices += transmission("T", "mk", "t", "CLK", "ckn", "pass")
        devices += gate_pair("TF", "Q_N", "t", "forward")
        devices += gate_pair("TK", "tk", "Q_N", "keep")
        devices += transmission("TKG", "tk", "t", "ckn", "CLK", "keep")
    return devices


Cell = namedtuple("Cell", "inputs outputs body logic")
CELLS = {
    "inv": Cell(["A"], ["Y"], lambda: drawn_body("ag_inv_1"), lambda v: {"Y": 1 - v["A"]}),
    "clock": Cell(["A"], ["Y"], inv_body, lambda v: {"Y": 1 - v["A"]}),
    "nand2": Cell(["A", "B"], ["Y"], lambda: drawn_body("ag_nand2_1"),
                  lambda v: {"Y": 1 - (v["A"] & v["B"])}),
    "nor2": Cell(["A", "B"], ["Y"], nor2_body, lambda v: {"Y": 1 - (v["A"] | v["B"])}),
    "a21oi": Cell(["A1", "A2", "B1"], ["Y"], a21oi_body,
                  lambda v: {"Y": 1 - ((v["A1"] & v["A2"]) | v["B1"])}),
    "o21ai": Cell(["A1", "A2", "B1"], ["Y"], o21ai_body,
                  lambda v: {"Y": 1 - ((v["A1"] | v["A2"]) & v["B1"])}),
    "a22oi": Cell(["A1", "A2", "B1", "B2"], ["Y"], a22oi_body,
                  lambda v: {"Y": 1 - ((v["A1"] & v["A2"]) | (v["B1"] & v["B2"]))}),
    "xor2": Cell(["A", "B"], ["X"], lambda: drawn_body("ag_xor2_1"),
                 lambda v: {"X": v["A"] ^ v["B"]}),
    "dfxtp": Cell(["CLK", "D"], ["Q"], lambda: flop_body(False), None),
    "dfxbp": Cell(["CLK", "D"], ["Q", "Q_N"], lambda: flop_body(True), None),
}


def terminals(devices):
    """Device terminals (drain, gate, source) on each node, rails left out."""
    count = {}
    for _, _, d, g, s, _ in devices:
        for node in (d, g, s):
            if node not in RAILS:
                count[node] = count.get(node, 0) + 1
    return count


# ---------------------------------------------------------------- wiring

def read_extracted(folder):
    """Per extracted cell: {node: summed Cw (F)} and {node: terminals}."""
    out = {}
    for short, cell in EXTRACTED.items():
        path = os.path.join(folder, cell + ".spice")
        if not os.path.exists(path):
            raise PathError(f"{path} is missing: run `signoff extract signoff/ag.toml "
                            f"{' '.join(EXTRACTED.values())}` after `make cells views`")
        # Sum the wiring as the sizing study does
        try:
            total = read_wiring(path)
        except StudyError as e:
            raise PathError(str(e)) from None
        caps = {node: c for node, c in total.items() if node not in RAILS}
        # Count the device terminals on each node; any other line fails
        counts = {}
        with open(path) as f:
            for number, line in enumerate(f, 1):
                words = line.split()
                if not words or words[0].startswith("*") or \
                        words[0].lower() in (".subckt", ".ends") or \
                        words[0].lower().startswith("cw"):
                    continue
                if words[0].startswith("X") and len(words) >= 6:
                    for node in words[1:4]:
                        if node not in RAILS:
                            counts[node] = counts.get(node, 0) + 1
                else:
                    raise PathError(f"{path}:{number}: cannot read '{line.strip()}'")
        out[short] = (caps, counts)
    return out


def wiring_rule(extracted):
    """Wiring per device terminal: the largest of any extracted input pin,
    and the largest of any extracted output or inner node."""
    per_input, per_node = 0.0, 0.0
    for short, (caps, counts) in extracted.items():
        for node, cap in caps.items():
            if node not in counts:
                raise PathError(f"{EXTRACTED[short]}: node {node} has wiring but no device")
            per_terminal = cap / counts[node]
            if node in CELLS[short].inputs:
                per_input = max(per_input, per_terminal)
            else:
                per_node = max(per_node, per_terminal)
    return per_input, per_node


def node_wiring(cell, extracted, rule):
    """{node: wiring (F)} of one cell: its own extracted figures where the
    cell is drawn, otherwise the rule per terminal."""
    counts = terminals(CELLS[cell].body())
    if cell in extracted:
        caps = extracted[cell][0]
        missing = sorted(set(counts) - set(caps))
        if missing:
            raise PathError(f"{EXTRACTED[cell]}: no extracted wiring on {', '.join(missing)}")
        return {node: caps[node] for node in counts}
    per_input, per_node = rule
    return {node: (per_input if node in CELLS[cell].inputs else per_node) * count
            for node, count in counts.items()}


def subckt(cell, wiring):
    """The cell's schematic netlist from the size table, its wiring lumped."""
    spec = CELLS[cell]
    lines = [f".subckt probe_{cell} " + " ".join(spec.inputs + list(RAILS) + spec.outputs)]
    for name, kind, d, g, s, group in spec.body():
        w, l, nf = group if isinstance(group, tuple) else SIZES[cell][group]
        model, bulk = (NMOS, "VNB") if kind == "n" else (PMOS, "VPB")
        lines.append(fet(name, model, d, g, s, bulk, w, l, nf))
    # Lump each node's wiring to ground
    for node, cap in sorted(wiring[cell].items()):
        lines.append(f"Cw_{node} {node} VGND {cap:.4g}")
    lines.append(".ends")
    return lines


# ---------------------------------------------------------------- adders

Gate = namedtuple("Gate", "name cell pins out")


class Adder:
    """One 8-bit adder of `acc <= clr ? 0 : acc + in`, gate by gate."""

    def __init__(self):
        self.gates = []
        self.by_out = {}
        # The flops' D pins: acc[i] and the carry out's ag_tdl_1
        self.ends = {}

    def gate(self, cell, pins, out):
        if out not in self.by_out:
            g = Gate(f"X{out}", cell, dict(pins), out)
            self.gates.append(g)
            self.by_out[out] = g
        return out

    def sinks(self, net):
        found = [(g, p) for g in self.gates for p, n in g.pins.items() if n == net]
        if net in self.ends:
            found.append((None, self.ends[net]))
        return found

    def evaluate(self, values):
        """Logic value of every net from the flops' outputs."""
        known = dict(values)
        for g in self.gates:
            spec = CELLS[g.cell]
            known[g.out] = spec.logic({p: known[n] for p, n in g.pins.items()})[spec.outputs[0]]
        return known


def ripple():
    """Ripple carry of a21oi and inverter pairs; sum and clr in xor2 and nor2."""
    adder = Adder()
    for i in range(8):
        adder.gate("xor2", {"A": f"a{i}", "B": f"b{i}"}, f"x{i}")
        adder.gate("nand2", {"A": f"a{i}", "B": f"b{i}"}, f"gn{i}")
    for i in range(1, 8):
        adder.gate("inv", {"A": f"gn{i}"}, f"g{i}")
    inverted_carry = {1: "gn0"}
    adder.gate("inv", {"A": "gn0"}, "c1")
    for i in range(1, 8):
        inverted_carry[i + 1] = adder.gate("a21oi", {"A1": f"x{i}", "A2": f"c{i}", "B1": f"g{i}"},
                                 f"cn{i + 1}")
        if i + 1 < 8:
            adder.gate("inv", {"A": f"cn{i + 1}"}, f"c{i + 1}")
    adder.gate("inv", {"A": "x0"}, "xn0")
    adder.gate("nor2", {"A": "xn0", "B": "clr"}, "d0")
    for i in range(1, 8):
        # Give the late carry the xor2's A pin, its faster inverting arc
        adder.gate("xor2", {"A": inverted_carry[i], "B": f"x{i}"}, f"sn{i}")
        adder.gate("nor2", {"A": f"sn{i}", "B": "clr"}, f"d{i}")
    adder.ends = {f"d{i}": "D" for i in range(8)}
    adder.ends["cn8"] = "D"
    return adder


def group_level(i, low):
    """Kogge-Stone level of the group of bits i down to low."""
    span = i - low + 1
    if low == 0:
        return math.ceil(math.log2(span)) if span > 1 else 0
    level = int(round(math.log2(span)))
    if 2 ** level != span:
        raise PathError(f"no Kogge-Stone group {i}:{low}")
    return level


def prefix(dual):
    """Kogge-Stone prefix carry, three levels for 8 bits."""
    adder = Adder()

    def native(level):
        # Single rail: level 0 gives complements (nand2, nor2), so o21ai,
        # a21oi and o21ai follow at levels 1, 2 and 3
        return "true" if level % 2 else "complement"

    def name(kind, i, low, polarity):
        return f"{kind}{'' if polarity == 'true' else 'n'}{i}_{low}"

    def get(kind, i, low, polarity):
        net = name(kind, i, low, polarity)
        if net in adder.by_out:
            return net
        level = group_level(i, low)
        if not dual and polarity != native(level):
            return adder.gate("inv", {"A": get(kind, i, low, native(level))}, net)
        if level == 0:
            a, b, an, bn = f"a{i}", f"b{i}", f"an{i}", f"bn{i}"
            cell, pins = {("g", "true"): ("nor2", {"A": an, "B": bn}),
                          ("g", "complement"): ("nand2", {"A": a, "B": b}),
                          ("p", "true"): ("nand2", {"A": an, "B": bn}),
                          ("p", "complement"): ("nor2", {"A": a, "B": b})}[(kind, polarity)]
            return adder.gate(cell, pins, net)
        half = 2 ** (level - 1)
        high = (i, max(0, i - half + 1))
        lower = (i - half, low)
        inputs = "complement" if polarity == "true" else "true"
        if kind == "g":
            pins = {"A1": get("p", *high, inputs), "A2": get("g", *lower, inputs),
                    "B1": get("g", *high, inputs)}
            return adder.gate("o21ai" if polarity == "true" else "a21oi", pins, net)
        pins = {"A": get("p", *high, inputs), "B": get("p", *lower, inputs)}
        return adder.gate("nor2" if polarity == "true" else "nand2", pins, net)

    if dual:
        # Sum with clr in one a22oi: D = !(u c + v cn), u = x | clr, v = !x | clr
        for i in range(8):
            pins = {"A1": f"a{i}", "A2": f"b{i}", "B1": f"an{i}", "B2": f"bn{i}"}
            adder.gate("a22oi", pins, f"x{i}")
            pins = {"A1": f"a{i}", "A2": f"bn{i}", "B1": f"an{i}", "B2": f"b{i}"}
            adder.gate("a22oi", pins, f"xn{i}")
        adder.gate("nor2", {"A": "xn0", "B": "clr"}, "d0")
        for i in range(1, 8):
            u = adder.gate("nand2", {"A": f"xn{i}", "B": "clrn"}, f"u{i}")
            v = adder.gate("nand2", {"A": f"x{i}", "B": "clrn"}, f"v{i}")
            pins = {"A1": u, "A2": get("g", i - 1, 0, "true"),
                    "B1": v, "B2": get("g", i - 1, 0, "complement")}
            adder.gate("a22oi", pins, f"d{i}")
        carry_out = get("g", 7, 0, "true")
    else:
        for i in range(8):
            adder.gate("xor2", {"A": f"a{i}", "B": f"b{i}"}, f"x{i}")
        adder.gate("inv", {"A": "x0"}, "xn0")
        adder.gate("nor2", {"A": "xn0", "B": "clr"}, "d0")
        for i in range(1, 8):
            polarity = native(group_level(i - 1, 0))
            carry = get("g", i - 1, 0, polarity)
            # Take the complement of x where the carry comes true, so the
            # xor2 always gives the sum's complement
            other = f"x{i}"
            if polarity == "true":
                other = adder.gate("inv", {"A": f"x{i}"}, f"xn{i}")
            adder.gate("xor2", {"A": carry, "B": other}, f"sn{i}")
            adder.gate("nor2", {"A": f"sn{i}", "B": "clr"}, f"d{i}")
        carry_out = get("g", 7, 0, native(group_level(7, 0)))
    adder.ends = {f"d{i}": "D" for i in range(8)}
    adder.ends[carry_out] = "D"
    return adder


# Candidate paths: (label, acc, in, launching bit of in, launching flop
# output, nets from that output to acc[7]'s D)
Candidate = namedtuple("Candidate", "label acc_value in_value bit output nets")

# Carry paths to the true carry into bit 7 that both prefix structures share:
# (label, acc[6:0], in[6:0], launching bit, nets up to the carry)
CARRY_PATHS = [
    ("in[3] generate, lower inputs at levels 1 and 2", 0b1111000, 0b0000000, 3,
     ["b3", "gn3_3", "g4_3", "gn6_3", "g6_0"]),
    ("in[1] generate, lower input at level 3", 0b1111110, 0b0000000, 1,
     ["b1", "gn1_1", "g2_1", "gn2_0", "g6_0"]),
    ("in[5] propagate through nor2, nor2, nand2", 0b1011100, 0b0000100, 5,
     ["b5", "pn5_5", "p6_5", "pn6_3", "g6_0"]),
]


def carry_candidates(acc7, sum_nets):
    """CARRY_PATHS with acc[7] set and the structure's sum stage appended."""
    return [Candidate(label, acc | (acc7 << 7), in_value, bit, "Q", nets + sum_nets)
            for label, acc, in_value, bit, nets in CARRY_PATHS]


STRUCTURES = {
    "ripple": dict(
        title="(a) ripple carry of a21oi and inverter pairs",
        summary=("x = xor2 and g = nand2 + inverter per bit; each carry an a21oi "
                 "(A1 x, A2 carry, B1 g) and an inverter; sum xor2 of the carry's "
                 "complement (A) and x (B), then nor2 with clr"),
        build=ripple, flop="dfxtp",
        candidates=[
            Candidate("in[0] through nand2 and inverter into the a21oi chain",
                      0b11111111, 0b00000000, 0, "Q",
                      ["b0", "gn0", "c1", "cn2", "c2", "cn3", "c3", "cn4", "c4", "cn5", "c5",
                       "cn6", "c6", "cn7", "sn7", "d7"]),
            Candidate("in[1] through xor2 into the a21oi chain",
                      0b11111101, 0b00000001, 1, "Q",
                      ["b1", "x1", "cn2", "c2", "cn3", "c3", "cn4", "c4", "cn5", "c5",
                       "cn6", "c6", "cn7", "sn7", "d7"]),
        ]),
    "prefix": dict(
        title="(b) Kogge-Stone prefix carry, three levels, a21oi alternating with o21ai",
        summary=("level 0 nand2 (g complement) and nor2 (propagate complement); "
                 "levels 1 and 3 o21ai, level 2 a21oi, as the polarity alternates; "
                 "sum xor2 of the carry (A) and x or its complement (B), then nor2 with clr"),
        build=lambda: prefix(False), flop="dfxtp",
        # acc[7] = in[7] = 0: the sum's xor2 sees the complement of x at 1
        candidates=carry_candidates(0, ["sn7", "d7"]) + [
            Candidate("in[0] generate through the level-1 inverter",
                      0b01111111, 0b00000000, 0, "Q",
                      ["b0", "gn0_0", "g0_0", "gn2_0", "g6_0", "sn7", "d7"])]),
    "dual": dict(
        title="(c) dual-rail Kogge-Stone carry from Q and Q_N, sum and clr in one a22oi",
        summary=("level 0 nor2 (g from Q_N, propagate complement from Q) and nand2 "
                 "(the other rails); each level both rails, a21oi from the true rails "
                 "and o21ai from the complements; sum a22oi of (x | clr, carry) and "
                 "(!x | clr, carry complement)"),
        build=lambda: prefix(True), flop="dfxbp",
        # acc[7] = 1, in[7] = 0: x = 1 lets the true carry through the a22oi,
        # x = 0 the complement
        candidates=carry_candidates(1, ["d7"]) + [
            Candidate("in[3] generate from Q_N, complement carry",
                      0b01111000, 0b00000000, 3, "Q_N",
                      ["bn3", "g3_3", "gn4_3", "g6_3", "gn6_0", "d7"])]),
}


def flop_values(candidate, launched):
    """Logic values of the flops' outputs, the launching one at `launched`."""
    in_value = candidate.in_value | (launched << candidate.bit)
    values = {"clr": 0, "clrn": 1}
    for i in range(8):
        values[f"a{i}"] = (candidate.acc_value >> i) & 1
        values[f"b{i}"] = (in_value >> i) & 1
        values[f"an{i}"], values[f"bn{i}"] = 1 - values[f"a{i}"], 1 - values[f"b{i}"]
    return values


def trace(adder, candidate):
    """The path's gates with the pin each one takes the path on; its logic
    before and after the launching flop rises.  The path must switch at every
    net, and every other input of its gates must hold still or be masked."""
    if candidate.nets[-1] != "d7":
        raise PathError(f"{candidate.label}: the path ends at {candidate.nets[-1]}, "
                        f"not acc[7]'s D")
    steps = []
    for previous, net in zip(candidate.nets, candidate.nets[1:]):
        g = adder.by_out.get(net)
        pins = [p for p, n in g.pins.items() if n == previous] if g else []
        if len(pins) != 1:
            raise PathError(f"{candidate.label}: no gate takes {previous} to {net}")
        steps.append((g, pins[0]))
    before = adder.evaluate(flop_values(candidate, 0))
    after = adder.evaluate(flop_values(candidate, 1))
    for net in candidate.nets:
        if before[net] == after[net]:
            raise PathError(f"{candidate.label}: {net} does not switch")
    for g, pin in steps:
        for p, n in g.pins.items():
            if p == pin or before[n] == after[n]:
                continue
            for state in (before, after):
                inputs = {q: state[m] for q, m in g.pins.items()}
                flipped = dict(inputs, **{p: 1 - inputs[p]})
                logic = CELLS[g.cell].logic
                if logic(inputs) != logic(flipped):
                    raise PathError(f"{candidate.label}: {g.name} input {p} ({n}) switches "
                                    f"and is not masked")
    return steps, before, after


# ---------------------------------------------------------------- decks

def edge(k):
    """Time of the clock source's k-th rising edge (its 50 % point)."""
    return FIRST_EDGE + k * PERIOD


def fet_library(pdk_root, corner, folder):
    """Write the FET part of the kit's corner section into folder.

    Read only the FET files of the kit's combined library: its whole corner
    section costs ngspice 11 s a run in models that this probe never uses."""
    combined = os.path.join(pdk_root, "sky130A/libs.tech/combined")
    path = os.path.join(combined, "sky130.lib.spice")
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise PathError(f"cannot read the kit's model library: {e}")
    try:
        start = lines.index(f".lib {corner}")
        end = lines.index(f".endl {corner}", start)
    except ValueError:
        raise PathError(f"{path} has no section {corner}")
    keep = [f".lib {corner}"]
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0] == ".param":
            keep.append(line)
        elif words and words[0] == ".include" and (
                words[1].startswith("continuous/parameters_")
                or words[1] in ("continuous/models_global.spice", "continuous/models_fet.spice")):
            keep.append(f".include {os.path.join(combined, words[1])}")
    if not any(line.endswith("continuous/models_fet.spice") for line in keep):
        raise PathError(f"{path}: section {corner} includes no continuous/models_fet.spice")
    keep.append(f".endl {corner}")
    out = os.path.join(folder, f"fet_{corner}.lib")
    with open(out, "w") as f:
        f.write("\n".join(keep) + "\n")
    return out


class Deck:
    """A probe deck: the probe's cells, instances and measurements in its
    netlist, and the ideal sources and the run that char/deck.tcl writes
    around them with the characteriser's head."""

    def __init__(self, title, corner, library, wiring):
        self.title, self.corner, self.library = title, corner, library
        self.lines = ["* every cell here is a schematic netlist drawn for this probe only"]
        for cell in CELLS:
            self.lines += subckt(cell, wiring)
        self.sources = []
        self.meas = []
        self.wired = set()
        self.initial = {}

    def inst(self, name, cell, pins, outputs):
        """Place a cell; each output net gets its routed wire."""
        spec = CELLS[cell]
        nets = ([pins[pin] for pin in spec.inputs] + ["vgnd", "vnb", "vpb", "vpwr"]
                + [outputs[port] for port in spec.outputs])
        self.lines.append(f"X{name} " + " ".join(nets) + f" probe_{cell}")
        for net in outputs.values():
            self.wire(net)

    def wire(self, net):
        if net not in self.wired and net not in ("vgnd", "vpwr"):
            self.wired.add(net)
            self.lines.append(f"Cr_{net} {net} 0 {ROUTED_WIRE:.4g}")

    def source(self, name, node, level, at):
        """An ideal source from logic LEVEL through edges with 50 % points AT."""
        self.sources.append(dict(name=name, node=node, level=level, slew=SLEW, at=list(at)))

    def clock(self, stop):
        # Shape the ideal clock with a table inverter, then drive the pins
        # from the ag_inv_4-sized driver
        at = []
        for k in range(int(stop / PERIOD) + 1):
            at += [t for t in (edge(k), edge(k) + PERIOD / 2) if t < stop]
        self.source("clk", "clksrc", 0, at)
        self.inst("clockpre", "inv", {"A": "clksrc"}, {"Y": "clkpre"})
        self.lines.append("Xclockdriver clkpre vgnd vnb vpb vpwr clk probe_clock")
        # One clock net to nine pins: 1 fF of routed wire a pin
        self.lines.append(f"Cr_clk clk 0 {CLOCK_PINS * ROUTED_WIRE:.4g}")
        self.stop = stop

    def hold(self, outputs, values):
        """Start flop outputs at these logic values: a latch has two DC states."""
        for port, net in outputs.items():
            self.initial[net] = values[port]

    def when(self, name, node, direction, after):
        self.meas.append(f".meas tran {name} when v({node})={VDD / 2} {direction}=1 "
                         f"td={after:.6g}")

    def find(self, name, node, at):
        self.meas.append(f".meas tran {name} find v({node}) at={at:.6g}")

    def bench(self):
        """The bench for char/deck.tcl: this netlist, its sources, one run."""
        start = [".ic " + " ".join(f"v({net})={value * VDD:g}"
                                   for net, value in sorted(self.initial.items()))]
        bench = Bench(f"{self.title}, corner {CORNER_NAMES[self.corner]}, "
                      "generated by studies/sizing/path.py", self.corner,
                      self.lines + start + self.meas, solver=SOLVER, models=self.library)
        for source in self.sources:
            bench.add("source", **source)
        bench.add("run", step=MAXSTEP[self.corner], stop=self.stop)
        return bench


def tie(value):
    return "vpwr" if value else "vgnd"


def place_loads(deck, adder, live, values, prefix, skip=()):
    """Copies of every gate that reads a live net: live inputs joined,
    the others tied to their logic value, the output left on its own wire."""
    for g in adder.gates:
        if g.name in skip or not any(net in live for net in g.pins.values()):
            continue
        pins = {pin: prefix + net if net in live else tie(values[net])
                for pin, net in g.pins.items()}
        deck.inst(prefix + g.name[1:] + "_load", g.cell, pins,
                  {CELLS[g.cell].outputs[0]: prefix + g.out + "_load"})


def flop_outputs(flop, names):
    """The flop's outputs among names ({"Q": net, "Q_N": net})."""
    return {port: net for port, net in names.items() if port in CELLS[flop].outputs}


def path_deck(name, corner, library, wiring):
    """Every candidate path of one structure, launched rising at edge 0 and
    falling at edge 2 of the clock, captured at edges 1 and 3."""
    structure = STRUCTURES[name]
    adder = structure["build"]()
    flop = structure["flop"]
    deck = Deck(f"path probe, {structure['title']}", corner, library, wiring)
    deck.clock(edge(4))
    for index, candidate in enumerate(structure["candidates"]):
        steps, before, _ = trace(adder, candidate)
        prefix = f"k{index}_"
        launch = flop_outputs(flop, {"Q": f"b{candidate.bit}", "Q_N": f"bn{candidate.bit}"})
        capture = flop_outputs(flop, {"Q": "a7", "Q_N": "an7"})
        live = set(candidate.nets) | set(launch.values()) | set(capture.values())
        # Launch a rise and, two periods on, a fall
        deck.source(f"{prefix}d", f"{prefix}dsource", 0,
                    [edge(LAUNCHES[tag]) - 890e-9 for tag in ("rise", "fall")])
        outputs = {port: prefix + net for port, net in launch.items()}
        deck.inst(f"{prefix}launch", flop, {"CLK": "clk", "D": f"{prefix}dsource"}, outputs)
        deck.hold(outputs, {"Q": 0, "Q_N": 1})
        # Place the path, its other inputs tied, and every gate it drives
        for g, _ in steps:
            pins = {pin: prefix + net if net in live else tie(before[net])
                    for pin, net in g.pins.items()}
            deck.inst(prefix + g.name[1:], g.cell, pins,
                      {CELLS[g.cell].outputs[0]: prefix + g.out})
        place_loads(deck, adder, live, before, prefix, skip={g.name for g, _ in steps})
        outputs = {port: prefix + net for port, net in capture.items()}
        deck.inst(f"{prefix}capture", flop, {"CLK": "clk", "D": f"{prefix}d7"}, outputs)
        deck.hold(outputs, {"Q": before["d7"], "Q_N": 1 - before["d7"]})
        # Time every net of the path; read the capturing Q after the next
        # edge and D once settled, both just before the launch after next
        for tag, launch_edge in LAUNCHES.items():
            start = edge(launch_edge)
            for i, net in enumerate(candidate.nets):
                deck.when(f"{prefix}{tag}_{i}", prefix + net, "cross", start)
            deck.when(f"{prefix}{tag}_ckn", f"x{prefix}launch.ckn", "fall", start)
            deck.find(f"{prefix}{tag}_q", f"{prefix}a7", edge(launch_edge + 2) - SAMPLE)
            deck.find(f"{prefix}{tag}_d", f"{prefix}d7", edge(launch_edge + 2) - SAMPLE)
    add_spare_flops(deck, flop, 2 * len(structure["candidates"]))
    for tag, launch_edge in LAUNCHES.items():
        deck.when(f"clk_{tag}", "clk", "rise", edge(launch_edge) - LEAD)
    start = edge(0) - LEAD
    deck.meas.append(f".meas tran clk_slew trig v(clk) val={DECIDED[0] * VDD} rise=1 "
                     f"td={start:.6g} targ v(clk) val={DECIDED[1] * VDD} rise=1 td={start:.6g}")
    return deck.bench()


def add_spare_flops(deck, flop, used):
    """Fill the clock driver's pins with flops that hold 0."""
    if used > CLOCK_PINS:
        raise PathError(f"{used} flops on a clock driver of {CLOCK_PINS} pins")
    for j in range(CLOCK_PINS - used):
        outputs = flop_outputs(flop, {"Q": f"spare{j}_q", "Q_N": f"spare{j}_qn"})
        deck.inst(f"spare{j}", flop, {"CLK": "clk", "D": "vgnd"}, outputs)
        deck.hold(outputs, {"Q": 0, "Q_N": 1})


def sum_driver(name):
    """The sum's last stage of a structure: (cell, the pin the carry takes,
    the other pins' values, whether D follows that pin inverted, the adder,
    its logic before the launch), from its first candidate path."""
    structure = STRUCTURES[name]
    adder = structure["build"]()
    steps, before, _ = trace(adder, structure["candidates"][0])
    g, carry_pin = steps[-1]
    others = {pin: before[net] for pin, net in g.pins.items() if pin != carry_pin}
    logic = CELLS[g.cell].logic
    out = CELLS[g.cell].outputs[0]
    low = logic(dict(others, **{carry_pin: 0}))[out]
    high = logic(dict(others, **{carry_pin: 1}))[out]
    if low == high:
        raise PathError(f"{name}: the sum stage does not follow its carry pin")
    return g.cell, carry_pin, others, low == 1, adder, before


def setup_deck(name, corner, library, wiring, trials):
    """Flops at the capturing flop's load, each with D from the sum's last
    stage.  trials: {key: (direction, source time relative to edge 0)};
    the two references get D at SETUP_REFERENCE."""
    structure = STRUCTURES[name]
    flop = structure["flop"]
    cell, carry_pin, others, inverting, adder, before = sum_driver(name)
    deck = Deck(f"setup probe, {structure['title']}", corner, library, wiring)
    deck.clock(edge(0) + 1000e-9)
    everyone = dict(trials, ref_rise=("rise", SETUP_REFERENCE), ref_fall=("fall", SETUP_REFERENCE))
    capture = flop_outputs(flop, {"Q": "a7", "Q_N": "an7"})
    for key, (direction, at) in sorted(everyone.items()):
        prefix = f"{key}_"
        new = 1 if direction == "rise" else 0
        # Drive D from the source through a table inverter and the sum stage
        source = new if inverting else 1 - new
        deck.source(f"{prefix}source", f"{prefix}source", 1 - source, [edge(0) + at])
        deck.inst(f"{prefix}shape", "inv", {"A": f"{prefix}source"}, {"Y": f"{prefix}pin"})
        pins = {pin: tie(value) for pin, value in others.items()}
        pins[carry_pin] = f"{prefix}pin"
        deck.inst(f"{prefix}sum", cell, pins, {CELLS[cell].outputs[0]: f"{prefix}d"})
        # Load the flop as the capturing flop is loaded
        outputs = {port: prefix + net for port, net in capture.items()}
        deck.inst(f"{prefix}flop", flop, {"CLK": "clk", "D": f"{prefix}d"}, outputs)
        deck.hold(outputs, {"Q": 1 - new, "Q_N": new})
        place_loads(deck, adder, set(capture.values()), before, prefix)
        deck.when(f"{prefix}d", f"{prefix}d", "cross", 0)
        deck.when(f"{prefix}q", f"{prefix}a7", "cross", edge(0) - LEAD)
        deck.find(f"{prefix}final", f"{prefix}a7", deck.stop - SAMPLE)
    add_spare_flops(deck, flop, len(everyone))
    deck.when("clk_capture", "clk", "rise", edge(0) - LEAD)
    return deck.bench()


# ---------------------------------------------------------------- judging

def take(measured, names):
    """The named measurements, each present and finite, else PathError."""
    out = {}
    for name in names:
        value = measured.get(name.lower())
        if value is None or not math.isfinite(value):
            raise PathError(f"measurement {name} is missing or garbled")
        out[name] = value
    return out


def logic_value(volts, name, vdd=VDD):
    """0 or 1; PathError between 10 % and 90 % of the supply."""
    if volts < DECIDED[0] * vdd:
        return 0
    if volts > DECIDED[1] * vdd:
        return 1
    raise PathError(f"{name} is undecided at {volts * 1e3:.0f} mV")


def within_growth(tcq, reference):
    """CLK-to-Q has grown by at most GROWTH over its value with early D."""
    return tcq <= reference * (1 + GROWTH)


def judge_setup(measured, key, direction, reference):
    """One trial flop: (criterion holds, {tcq, setup}).  A flop that kept
    its old value fails the criterion, and so does one whose Q is still
    undecided when read, long past any CLK-to-Q that could pass."""
    new = 1 if direction == "rise" else 0
    final = take(measured, [f"{key}_final"])[f"{key}_final"]
    try:
        if logic_value(final, f"{key} Q") != new:
            return False, None
    except PathError:
        if reference is None:
            raise
        return False, None
    found = take(measured, [f"{key}_q", f"{key}_d", "clk_capture"])
    tcq = found[f"{key}_q"] - found["clk_capture"]
    record = {"tcq": tcq, "setup": found["clk_capture"] - found[f"{key}_d"]}
    if reference is None:
        return True, record
    return within_growth(tcq, reference), record


def bisect(judge, brackets, steps=STEPS):
    """Bisect several brackets in lockstep.  brackets: {name: (a, b)};
    judge({key: point}) -> {key: (holds, record)}.  Both ends are judged
    first and exactly one of each bracket must hold.  Returns {name:
    (point, record)} of the end that holds after `steps` halvings."""
    ends = judge({(name, end): pair[end] for name, pair in brackets.items() for end in (0, 1)})
    # Keep per bracket [(the end that holds, its record), the end that fails]
    state = {}
    for name, (a, b) in brackets.items():
        (holds_a, record_a), (holds_b, record_b) = ends[(name, 0)], ends[(name, 1)]
        if holds_a == holds_b:
            raise PathError(f"{name}: the bracket {a:.4g} to {b:.4g} does not hold the "
                            f"change (both ends {'hold' if holds_a else 'fail'})")
        state[name] = [(a, record_a), b] if holds_a else [(b, record_b), a]
    for _ in range(steps):
        middles = {name: (kept[0][0] + kept[1]) / 2 for name, kept in state.items()}
        judged = judge(middles)
        for name, middle in middles.items():
            holds, record = judged[name]
            if holds:
                state[name][0] = (middle, record)
            else:
                state[name][1] = middle
    return {name: tuple(kept[0]) for name, kept in state.items()}


def pick(cases, choose):
    """The key whose value `choose` (max or min) picks; cases: {key: value}."""
    if not cases:
        raise PathError("no case to pick from")
    return choose(sorted(cases), key=lambda key: cases[key])


# ---------------------------------------------------------------- runs

class Runner:
    """Runs decks in folders under build, printing each one's time."""

    def __init__(self, build, pdk_root):
        self.build = build
        self.pdk_root = pdk_root
        self.libraries = {corner: fet_library(pdk_root, corner, build) for corner in CORNERS}
        self.start = time.time()

    def run(self, folder, bench):
        begun = time.time()
        folder_path = os.path.join(self.build, folder)
        try:
            text = render(folder_path, bench)
        except StudyError as e:
            raise PathError(str(e)) from None
        status, measured = run_deck(folder_path, text, self.pdk_root)
        print(f"[{time.time() - self.start:7.1f} s] {folder}: {time.time() - begun:.1f} s",
              flush=True)
        if status != 0:
            raise PathError(f"ngspice failed in {folder} (exit {status})")
        return measured


def trial_labels(points):
    """Name the bracket ends rise_a, rise_b and the midpoints rise, fall:
    trials {label: (direction, time)} and labels {key: label}."""
    trials, labels = {}, {}
    for key, at in points.items():
        direction = key[0] if isinstance(key, tuple) else key
        label = f"{direction}_{'ab'[key[1]]}" if isinstance(key, tuple) else direction
        trials[label] = (direction, at)
        labels[key] = label
    return trials, labels


def setup_search(runner, name, corner, wiring):
    """Setup of both D directions by the GROWTH criterion: {direction:
    {"setup", "tcq"} of the latest trial that holds}."""
    runs = 0
    references = {}

    def judge(points):
        nonlocal runs
        trials, labels = trial_labels(points)
        folder = f"{name}_{corner}_setup{runs}"
        runs += 1
        measured = runner.run(folder, setup_deck(name, corner, runner.libraries[corner],
                                                 wiring, trials))
        try:
            for direction in ("rise", "fall"):
                holds, record = judge_setup(measured, f"ref_{direction}", direction, None)
                if not holds:
                    raise PathError(f"the reference flop does not capture its "
                                    f"{direction} with early D")
                references[direction] = record["tcq"]
            out = {}
            for key, (direction, _) in trials.items():
                out[key] = judge_setup(measured, key, direction, references[direction])
        except PathError as e:
            raise PathError(f"{folder}: {e}")
        return {key: out[label] for key, label in labels.items()}

    found = bisect(judge, {direction: SETUP_BRACKET for direction in ("rise", "fall")})
    return {direction: record for direction, (_, record) in found.items()}


def path_results(measured, name):
    """Per candidate and launch edge: crossing times, the arrival at D from
    the CLK pin, and whether the capturing flop took the right value."""
    structure = STRUCTURES[name]
    adder = structure["build"]()
    out = {}
    clock = take(measured, ["clk_rise", "clk_fall", "clk_slew"])
    for index, candidate in enumerate(structure["candidates"]):
        _, before, after = trace(adder, candidate)
        for tag in LAUNCHES:
            prefix = f"k{index}_{tag}_"
            nets = [f"{prefix}{i}" for i in range(len(candidate.nets))]
            found = take(measured, nets + [f"{prefix}ckn", f"{prefix}d", f"{prefix}q"])
            times = [found[net] for net in nets]
            pin = clock[f"clk_{tag}"]
            # Check D against the adder's logic, then what the capturing flop took
            expected = (after if tag == "rise" else before)["d7"]
            where = f"{name} k{index} {tag}"
            settled = logic_value(found[f"{prefix}d"], f"{where}: D")
            if settled != expected:
                raise PathError(f"{where}: D settles to {settled}, the logic gives {expected}")
            taken = logic_value(found[f"{prefix}q"], f"{where}: the capturing Q")
            out[(index, tag)] = {"pin": pin, "ckn": found[f"{prefix}ckn"], "times": times,
                                 "d_edge": "rise" if expected else "fall",
                                 "arrival": times[-1] - pin, "right": taken == expected}
    return out, clock


def fanout(adder, net):
    """Gate inputs and flop D pins on a net of the 8-bit adder."""
    return len(adder.sinks(net))


def ledger_rows(name, results):
    """Rows of one structure's ledger: its worst case at ss (arrival plus
    the setup of that D edge), the same path and edge at tt beside it."""
    structure = STRUCTURES[name]
    adder = structure["build"]()
    slow = results["ss"]
    totals = {key: case["arrival"] + slow["setup"][case["d_edge"]]["setup"]
              for key, case in slow["path"].items()}
    index, tag = pick(totals, max)
    candidate = structure["candidates"][index]
    steps, _, _ = trace(adder, candidate)
    flop = LIBRARY[structure["flop"]]
    d_edge = slow["path"][(index, tag)]["d_edge"]
    rows = []

    def row(stage, cell, fan, figure):
        """figure(path case, corner results) -> seconds, at each corner"""
        rows.append((stage, cell, fan, {
            corner: figure(results[corner]["path"][(index, tag)], results[corner])
            for corner in CORNERS}))

    row("clock edge: CLK pin to the local clock", flop, "",
        lambda case, _: case["ckn"] - case["pin"])
    row(f"local clock to {candidate.output}", flop, fanout(adder, candidate.nets[0]),
        lambda case, _: case["times"][0] - case["ckn"])
    for i, (g, pin) in enumerate(steps):
        row(f"{g.out} (from {pin})", LIBRARY[g.cell], fanout(adder, g.out),
            lambda case, _, i=i: case["times"][i + 1] - case["times"][i])
    row(f"setup, D {d_edge} ({GROWTH * 100:.0f} % criterion)", flop, "",
        lambda _, corner: corner["setup"][d_edge]["setup"])
    row("skew allowance", "", "",
        lambda case, _: SKEW_SHARE * (case["ckn"] - edge(LAUNCHES[tag])))
    return (index, tag, d_edge, fanout(adder, candidate.nets[0])), rows


def ns(seconds):
    return f"{seconds * 1e9:.1f}"


def clock_line(results):
    """The clock at a structure's flop pins, from that structure's own path runs:
    its flops load the clock driver, so each structure has a clock of its own."""
    figures = [f"{ns(results[corner]['clock']['clk_slew'])} ns (10-90 %) at the pins, "
               f"{ns(results[corner]['clock']['clk_rise'] - edge(0))} ns after the source "
               f"at {corner}" for corner in CORNERS]
    return f"Clock on the {CLOCK_PINS} flop pins: " + "; ".join(figures) + "."


def ledger_text(name, results):
    """One structure's section of the ledger and its sum at each corner."""
    structure = STRUCTURES[name]
    (index, tag, d_edge, load), rows = ledger_rows(name, results)
    candidate = structure["candidates"][index]
    total = {corner: sum(row[3][corner] for row in rows) for corner in CORNERS}
    out = [f"### {structure['title']}", "", structure["summary"] + ".", "",
           f"Worst path at ss: {candidate.label}, launched {tag} "
           f"({' -> '.join(candidate.nets)}), at D "
           f"{ns(results['ss']['path'][(index, tag)]['arrival'])} ns after the CLK pin; "
           f"the first two rows together are CLK-to-{candidate.output}.", "",
           clock_line(results), "",
           "| stage | cell | fanout | ss ns | tt ns |", "|---|---|---|---|---|"]
    for stage, cell, fan, delay in rows:
        out.append(f"| {stage} | {cell} | {fan} | {ns(delay['ss'])} | {ns(delay['tt'])} |")
    out.append(f"| **sum** | | | **{ns(total['ss'])}** | {ns(total['tt'])} |")
    out += ["", f"Margin at ss: {ns(LEDGER - total['ss'])} ns to {ns(LEDGER)} ns, "
                f"{ns(PERIOD - total['ss'])} ns to the {ns(PERIOD)} ns period."]
    if total["ss"] > LEDGER:
        out.append(f"The ledger does not close: {ns(total['ss'] - LEDGER)} ns over "
                   f"{ns(LEDGER)} ns.")
    # Name the cells beyond the twelve with their share of the path
    shares = {}
    for _, cell, _, delay in rows:
        if cell and cell not in TWELVE:
            shares[cell] = shares.get(cell, 0.0) + delay["ss"]
    if shares:
        out += ["", "| cell beyond the twelve | share at ss ns | share |", "|---|---|---|"]
        for cell, share in sorted(shares.items()):
            out.append(f"| {cell} | {ns(share)} | {100 * share / total['ss']:.0f} % |")
    else:
        out += ["", "Cells beyond the twelve: none."]
    # Give the flop's figures that the ledger does not hold
    out += ["", "| flop | ss ns | tt ns |", "|---|---|---|"]
    for launched in LAUNCHES:
        cases = [results[corner]["path"][(index, launched)] for corner in CORNERS]
        out.append(f"| CLK-to-{candidate.output} {launched}, fanout {load} | "
                   + " | ".join(ns(case["times"][0] - case["pin"]) for case in cases) + " |")
    other = "fall" if d_edge == "rise" else "rise"
    out.append(f"| setup, D {other} | " + " | ".join(
        ns(results[corner]["setup"][other]["setup"]) for corner in CORNERS) + " |")
    # Give every candidate's arrival and what the capturing flop took
    out += ["", "| candidate path, launched | arrival at D, ss ns | capture at ss "
                "| arrival at D, tt ns | capture at tt |", "|---|---|---|---|---|"]
    for number, other_path in enumerate(structure["candidates"]):
        for launched in LAUNCHES:
            cols = []
            for corner in CORNERS:
                case = results[corner]["path"][(number, launched)]
                cols += [ns(case["arrival"]), "right" if case["right"] else "WRONG"]
            out.append(f"| {other_path.label}, {launched} | " + " | ".join(cols) + " |")
    out.append("")
    return "\n".join(out), total


def conditions(rule):
    """The ledger's conditions: models, clock, sizes, wiring, loads, criteria."""
    lines = ["### Conditions", ""]
    lines += [
        f"- Corners {CORNER_NAMES['ss']} and {CORNER_NAMES['tt']} of the locked limits; the "
        "FET files of the kit's combined library; decks from `char/deck.tcl bench`, with "
        f"the characteriser's head and solver options and {SOLVER.upper()}; one thread a run; "
        f"maximum time step {MAXSTEP['ss'] * 1e9:g} ns at ss, {MAXSTEP['tt'] * 1e9:g} ns at tt.",
        "- Ideal sources (clock, the launching flop's D, the setup trials' input): the "
        f"characteriser's input shape, 20 %-80 % in {SLEW * 1e9:g} ns.",
        "- Clock: ideal source, a table inverter, then an ag_inv_4-sized driver "
        f"(four times the inverter) on {CLOCK_PINS} flop clock pins and "
        f"{CLOCK_PINS * ROUTED_WIRE * 1e15:g} fF of wire.",
        "- Wiring: the extracted cells' own Cw figures on their nodes; cells not "
        f"drawn yet {rule[0] * 1e15:.3f} fF per gate on an input and "
        f"{rule[1] * 1e15:.3f} fF per device terminal elsewhere; "
        f"{ROUTED_WIRE * 1e15:g} fF of routed wire on each net between cells.",
        "- Sizes of the drawn cells (ag_inv_1, ag_nand2_1, ag_xor2_1): their committed "
        "CDL, as drawn. Sizes of the others, fingers x finger W/L um: " + "; ".join(
            f"{cell} " + ", ".join(f"{group} {nf}x{w:g}/{l:g}"
                                   for group, (w, l, nf) in groups.items())
            for cell, groups in SIZES.items()) + ".",
        "- Loads: every gate of the 8-bit adder that reads a path net is there, its "
        "other inputs tied to their logic values; the capturing flop's Q drives its "
        "gates in the adder; the launching flop's D comes from an ideal source.",
        "- Worst path: the worst of the candidate paths listed, chosen by hand from the "
        "adder's structure; no search of every path was made.",
        "- clr: folded into the sum's last stage (the nor2's B; in (c) through u and v, "
        "two stages ahead of the a22oi); its own path from the clr flop was not run.",
        f"- Setup: latest D at which CLK-to-Q has grown by at most {GROWTH * 100:.0f} % "
        f"over its value with D {-SETUP_REFERENCE * 1e9:.0f} ns before the edge, D from "
        f"the sum's last stage; {STEPS} bisection steps in {ns(SETUP_BRACKET[0])} to "
        f"{ns(SETUP_BRACKET[1])} ns around the edge "
        f"({ns((SETUP_BRACKET[1] - SETUP_BRACKET[0]) / 2 ** STEPS)} ns).",
        f"- Skew allowance: {SKEW_SHARE * 100:.0f} % of the clock insertion delay "
        "(source to the local clock); the probe has one clock net and no mismatch, "
        "so it cannot measure skew.",
        "- Capture: the capturing flop's Q read after the next edge against D settled; "
        "the clock period is 2000 ns throughout.",
        ""]
    return lines


def ledger(results, rule, run):
    """The ledger: each structure of results in its order, the least sum, the
    conditions; run names the command and commit."""
    sums = {}
    text = ["## Path ledger at ss", "",
            f"{run} Planning figures, schematic level: every cell, the flops included, is a "
            "netlist drawn for this probe only.", ""]
    for name in results:
        body, sums[name] = ledger_text(name, results[name])
        text.append(body)
    least = pick({name: total["ss"] for name, total in sums.items()}, min)
    text += [f"Least sum at ss: {STRUCTURES[least]['title']}.", ""]
    text += conditions(rule)
    return "\n".join(text)


def commit_name(root):
    try:
        head = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", root, "status", "--porcelain"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise PathError("cannot read the commit: not a git work tree")
    return head + (" with uncommitted changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser(
        description=__doc__ + ": each adder structure's worst hand-chosen path from the "
        "launching flop's CLK pin to the capturing flop's D, its setup and its capture, "
        "at ss and tt; the ledger goes to stdout and to BUILD/ledger.md (`make path`).  "
        "Needs PDK_ROOT and ngspice on PATH.")
    parser.add_argument("--build", default="build/path",
                        help="the runs' folder, one folder a run (%(default)s)")
    parser.add_argument("--extracted", default="build/extracted",
                        help="the drawn cells' extracted netlists (%(default)s)")
    parser.add_argument("--jobs", type=int, default=JOBS,
                        help="ngspice runs at once (%(default)s)")
    parser.add_argument("--structures", nargs="*", default=list(STRUCTURES),
                        help="the adder structures to probe (all: %(default)s)")
    args = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PathError("PDK_ROOT is not set")
    unknown = sorted(set(args.structures) - set(STRUCTURES))
    if unknown or not args.structures:
        raise PathError(f"structures are {', '.join(STRUCTURES)}; not {', '.join(unknown)}")
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    commit = commit_name(root)
    command = "make path" if os.environ.get("MAKELEVEL") else " ".join(sys.argv)
    build = os.path.abspath(args.build)
    os.makedirs(build, exist_ok=True)

    # Read the extracted cells' wiring
    extracted = read_extracted(args.extracted)
    rule = wiring_rule(extracted)
    wiring = {cell: node_wiring(cell, extracted, rule) for cell in CELLS}
    print(f"wiring from {args.extracted} (Cw lines summed per node, lumped to ground):")
    for short, (caps, _) in extracted.items():
        print(f"  {EXTRACTED[short]}: " + ", ".join(
            f"{node} {cap * 1e15:.3f} fF" for node, cap in sorted(caps.items())))
    print(f"  cells not drawn yet: {rule[0] * 1e15:.3f} fF per gate on an input pin, "
          f"{rule[1] * 1e15:.3f} fF per device terminal on any other node")
    print(f"  each net between cells: {ROUTED_WIRE * 1e15:g} fF of routed wire")
    print("the flops and every cell are schematic netlists drawn for this probe only")

    # Check each candidate's logic before any run
    for name in args.structures:
        structure = STRUCTURES[name]
        adder = structure["build"]()
        for candidate in structure["candidates"]:
            trace(adder, candidate)
        print(f"{name}: {len(adder.gates)} gates, {len(structure['candidates'])} candidate paths")

    # Run the setup searches and the path decks, at most JOBS at once
    runner = Runner(build, pdk_root)
    results = {name: {corner: {} for corner in CORNERS} for name in args.structures}
    with ThreadPoolExecutor(args.jobs) as pool:
        jobs = {}
        for name in args.structures:
            for corner in CORNERS:
                jobs[(name, corner, "setup")] = pool.submit(setup_search, runner, name,
                                                          corner, wiring)
        for name in args.structures:
            for corner in CORNERS:
                text = path_deck(name, corner, runner.libraries[corner], wiring)
                jobs[(name, corner, "path")] = pool.submit(runner.run,
                                                         f"{name}_{corner}_path", text)
        for (name, corner, kind), job in jobs.items():
            if kind == "setup":
                results[name][corner]["setup"] = job.result()
            else:
                results[name][corner]["path"], results[name][corner]["clock"] = \
                    path_results(job.result(), name)

    # Write the ledger
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    doc = ledger(results, rule, f"Run: `{command}` at commit {commit}, "
                 f"{cpu / 60:.1f} CPU-minutes.")
    print(doc)
    with open(os.path.join(build, "ledger.md"), "w") as f:
        f.write(doc + "\n")
    print(f"wrote {os.path.join(args.build, 'ledger.md')}")
    print(f"CPU time: {cpu / 60:.1f} CPU-minutes ({time.time() - runner.start:.0f} s wall)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PathError as e:
        print(f"path.py: {e}", file=sys.stderr)
        sys.exit(1)
