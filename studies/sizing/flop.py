#!/usr/bin/env python3
"""ag_dfxtp_1 sizing bench"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

# Keep the source tree free of bytecode
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import path as probe
from sizing import DECK, fet, run_deck, tcl_word

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CELL = "ag_dfxtp_1"
PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]   # sky130_fd_sc_hd__dfxtp_1's order
RAILS = ("VGND", "VNB", "VPB", "VPWR")
NMOS, PMOS = probe.NMOS, probe.PMOS
CORNERS = ("ss", "tt")
VDD = 0.5
PERIOD = 2000e-9           # the spec period at ss
FIRST_EDGE = 1210e-9       # 50 % point of the clock source's capturing edge
SLEW = 12e-9               # 20 %-80 % of the ideal sources, the characteriser's input shape
SAMPLE = 50e-9             # logic values are read this long before a half period ends
LEAD = 10e-9               # a crossing is looked for from this long before its edge
MAXSTEP = {"ss": 10e-9, "tt": 5e-9}
SOLVER = "klu"
CLOCK_PINS = 18            # CLK pins on the block's clock driver
ROUTED_WIRE = 1e-15        # each net between cells
Q_GATES = 4                # ag_nand2_1 inputs on Q
# Setup search: D source times relative to the clock source's capturing
# edge, the early reference and the bracket's ends
REFERENCE = -900e-9
BRACKET = (-700e-9, 500e-9)
HOLD_PERIODS = 10          # retention: ten spec periods with the clock stopped
# A write at 0.3 V: the stretch supply of the specification, a corner the
# locked limits do not hold; the period is stretched so that every stage
# settles (a tenth of it is still three times CLK-to-Q at ss)
LOW_VDD = 0.3
LOW_PERIOD = 200e-6
SITES_PER_COLUMN = 1.5     # the drawn cells: 6 sites for 4 columns, 9 for 6, 26 for 18
JOBS = 4


# Share the path probe's error, node counts, logic levels, setup criterion
# and bisection, so that the flop and the path are judged alike
FlopError = probe.PathError
terminals = probe.terminals
logic_value = probe.logic_value
within_growth = probe.within_growth
bisect = probe.bisect
STEPS = probe.STEPS
GROWTH = probe.GROWTH


# ---------------------------------------------------------------- candidates
# Sizes per device group: (finger W um, L um, fingers)

def review_sizes():
    """The review probe's sizes (architecture section 9), Q only."""
    return {"clock1_n": (0.42, 0.50, 1), "clock1_p": (0.55, 0.15, 4),
            "clock2_n": (0.42, 0.50, 2), "clock2_p": (0.55, 0.15, 8),
            "passm_n": (0.42, 0.50, 2), "passm_p": (0.55, 0.15, 8),
            "master_n": (0.42, 0.50, 2), "master_p": (0.55, 0.15, 10),
            "passs_n": (0.42, 0.50, 2), "passs_p": (0.55, 0.15, 6),
            "out_n": (0.42, 0.50, 3), "out_p": (0.55, 0.15, 12),
            "keep_n": (0.42, 0.35, 1), "keep_p": (0.55, 0.15, 1)}


def resized(drop=(), **changes):
    sizes = {group: size for group, size in review_sizes().items()
             if group.split("_")[0] not in drop}
    for group, nf in changes.items():
        w, l, _ = sizes[group]
        sizes[group] = (w, l, nf)
    return sizes


CANDIDATES = {
    "review": dict(title="two local clock inverters, the review's sizes", clock="two",
                   keeper="gate", sizes=review_sizes()),
    "one": dict(title="one local clock inverter, the CLK pin as the other phase", clock="one",
                keeper="gate", sizes=resized(drop=("clock2",))),
    "clocked": dict(title="two local clock inverters, clocked-inverter keepers", clock="two",
                    keeper="clocked", sizes=review_sizes()),
    "strong": dict(title="two local clock inverters, a stronger slave and Q stage", clock="two",
                   keeper="gate", sizes=resized(passs_n=3, passs_p=8, out_n=4, out_p=16)),
    "lean": dict(title="two local clock inverters, about half the fingers", clock="two",
                 keeper="gate", sizes=resized(clock1_p=3, clock2_n=1, clock2_p=5, passm_n=1,
                                              passm_p=4, master_n=1, master_p=6, passs_n=1,
                                              passs_p=4, out_n=2, out_p=8)),
}

# The candidate the schematic draws: the least worse sum at ss (the sizing
# report, section "ag_dfxtp_1")
CHOSEN = "review"


def flop_body(candidate):
    """Static positive-edge master-slave flop: transmission-gate master and
    slave, each keeper gated off while its latch is written, Q from the
    slave directly.  A device: (name, "n" or "p", drain, gate, source, size)."""
    sizes = candidate["sizes"]
    devices = []

    def inverter(tag, out, gate, group):
        devices.extend([(f"MN{tag}", "n", out, gate, "VGND", sizes[f"{group}_n"]),
                        (f"MP{tag}", "p", out, gate, "VPWR", sizes[f"{group}_p"])])

    def transmission(tag, a, b, ngate, pgate, group):
        devices.extend([(f"MN{tag}", "n", a, ngate, b, sizes[f"{group}_n"]),
                        (f"MP{tag}", "p", a, pgate, b, sizes[f"{group}_p"])])

    def keeper(tag, node, source, ngate, pgate):
        """Feed node back from source, on while ngate is high."""
        if candidate["keeper"] == "gate":
            inverter(f"{tag}I", f"{tag.lower()}", source, "keep")
            transmission(f"{tag}G", f"{tag.lower()}", node, ngate, pgate, "keep")
        else:
            # Stack the clock device next to the node, the data device on the rail
            devices.extend([
                (f"MN{tag}C", "n", node, ngate, f"{tag.lower()}n", sizes["keep_n"]),
                (f"MN{tag}D", "n", f"{tag.lower()}n", source, "VGND", sizes["keep_n"]),
                (f"MP{tag}C", "p", node, pgate, f"{tag.lower()}p", sizes["keep_p"]),
                (f"MP{tag}D", "p", f"{tag.lower()}p", source, "VPWR", sizes["keep_p"])])

    # Make the local clocks: ckn from the CLK pin, ckp from ckn or the pin itself
    inverter("CK1", "ckn", "CLK", "clock1")
    ckp = "CLK"
    if candidate["clock"] == "two":
        inverter("CK2", "ckp", "ckn", "clock2")
        ckp = "ckp"
    # Pass D into the master while CLK is low
    transmission("M", "D", "m", "ckn", ckp, "passm")
    # Drive the master's output
    inverter("MF", "mb", "m", "master")
    # Keep the master while CLK is high
    keeper("MK", "m", "mb", ckp, "ckn")
    # Pass the master into the slave while CLK is high
    transmission("S", "mb", "s", ckp, "ckn", "passs")
    # Drive Q from the slave
    inverter("SF", "Q", "s", "out")
    # Keep the slave while CLK is low
    keeper("SK", "s", "Q", "ckn", ckp)
    return devices


def area(candidate):
    """Fingers, columns and an estimate of sites.  A stage's columns are the
    larger of its nfet and pfet fingers; a stage is the devices that share
    a tag up to their last letter (a keeper's inverter and gate, one each)."""
    stages = {}
    fingers = 0
    for name, kind, _, _, _, (_, _, nf) in flop_body(candidate):
        fingers += nf
        stage = stages.setdefault(name[2:], {"n": 0, "p": 0})
        stage[kind] += nf
    columns = sum(max(s["n"], s["p"]) for s in stages.values())
    return fingers, columns, math.ceil(SITES_PER_COLUMN * columns)


def flop_subckt(candidate, rule):
    """The candidate's netlist, each node's wiring from the path probe's rule
    (per gate on an input pin, per device terminal elsewhere), lumped."""
    devices = flop_body(candidate)
    lines = [f".subckt {CELL} " + " ".join(PORTS)]
    for name, kind, d, g, s, (w, l, nf) in devices:
        model, bulk = (NMOS, "VNB") if kind == "n" else (PMOS, "VPB")
        lines.append(fet(name, model, d, g, s, bulk, w, l, nf))
    per_input, per_node = rule
    for node, count in sorted(terminals(devices).items()):
        cap = (per_input if node in ("CLK", "D") else per_node) * count
        lines.append(f"Cw_{node} {node} VGND {cap:.4g}")
    lines.append(".ends")
    return lines


# ---------------------------------------------------------------- decks

def edge(k, period=PERIOD):
    """The clock source's k-th rising edge, the bench's times scaled with its period."""
    return (FIRST_EDGE + k * PERIOD) * period / PERIOD


class Deck:
    """One bench: the flops, the clock driver and the loads in the netlist,
    the ideal sources and the run from char/deck.tcl bench."""

    def __init__(self, title, corner, vdd, library, cells, stop, step, slew):
        self.title, self.corner, self.vdd, self.library = title, corner, vdd, library
        self.stop, self.step, self.slew = stop, step, slew
        self.lines = ["* every cell here is a schematic netlist, the drawn ones with "
                      "their extracted wiring"] + cells
        self.sources, self.meas, self.initial = [], [], {}
        # Measures that may fail: a trial Q that keeps its old value never crosses
        self.optional = set()

    def source(self, name, node, level, at):
        self.sources.append(dict(name=name, node=node, level=level, slew=self.slew, at=list(at)))

    def clock(self, at, flops):
        """The ideal clock through ag_inv_1 into the ag_inv_4-sized driver,
        on CLOCK_PINS flop pins: FLOPS {name: (D net, Q net)} and spares
        that hold 0 on the rest."""
        if len(flops) > CLOCK_PINS:
            raise FlopError(f"{len(flops)} flops on a clock driver of {CLOCK_PINS} pins")
        self.source("clk", "clksrc", 0, at)
        self.lines.append("Xclockpre clksrc vgnd vnb vpb vpwr clkpre probe_inv")
        self.lines.append(f"Cr_clkpre clkpre 0 {ROUTED_WIRE:.4g}")
        self.lines.append("Xclockdriver clkpre vgnd vnb vpb vpwr clk probe_clock")
        self.lines.append(f"Cr_clk clk 0 {CLOCK_PINS * ROUTED_WIRE:.4g}")
        for j in range(CLOCK_PINS - len(flops)):
            self.lines.append(f"Xspare{j} clk vgnd vgnd vnb vpb vpwr spare{j}_q {CELL}")
            self.initial[f"spare{j}_q"] = 0

    def flop(self, key, d_start, d_at, q_start):
        """Flop KEY: D from ag_inv_1, starting at d_start and changing at
        the source's edges d_at; Q on four ag_nand2_1 inputs and a wire."""
        self.source(f"{key}src", f"{key}src", 1 - d_start, d_at)
        self.lines.append(f"X{key}din {key}src vgnd vnb vpb vpwr {key}d probe_inv")
        self.lines.append(f"Cr_{key}d {key}d 0 {ROUTED_WIRE:.4g}")
        self.lines.append(f"X{key} clk {key}d vgnd vnb vpb vpwr {key}q {CELL}")
        self.lines.append(f"Cr_{key}q {key}q 0 {ROUTED_WIRE:.4g}")
        for j in range(Q_GATES):
            self.lines.append(f"X{key}load{j} {key}q vpwr vgnd vnb vpb vpwr {key}load{j} "
                              "probe_nand2")
            self.lines.append(f"Cr_{key}load{j} {key}load{j} 0 {ROUTED_WIRE:.4g}")
        self.initial[f"{key}q"] = q_start

    def when(self, name, node, direction, after):
        self.meas.append(f".meas tran {name} when v({node})={self.vdd / 2:g} {direction}=1 "
                         f"td={after:.6g}")

    def find(self, name, node, at):
        self.meas.append(f".meas tran {name} find v({node}) at={at:.6g}")

    def names(self):
        return [line.split()[2] for line in self.meas]

    def spec(self, corner_name):
        """The spec lines and the netlist of char/deck.tcl bench."""
        start = [".ic " + " ".join(f"v({net})={value * self.vdd:g}"
                                   for net, value in sorted(self.initial.items()))]
        fields = [("title", dict(text=f"{self.title}, corner {corner_name}, generated by "
                                      "studies/sizing/flop.py")),
                  ("corner", dict(name=corner_name)), ("vdd", dict(volts=self.vdd)),
                  ("netlist", dict(path="netlist.sp")), ("solver", dict(name=SOLVER)),
                  ("models", dict(path=os.path.abspath(self.library)))]
        fields += [("source", s) for s in self.sources]
        fields.append(("run", dict(step=self.step, stop=self.stop)))
        lines = [" ".join([k] + [f"{n} {tcl_word(v)}" for n, v in f.items()]) for k, f in fields]
        return lines, self.lines + start + self.meas


def cells(candidate, wiring, rule):
    """The bench's subckts: the flop, ag_inv_1 and ag_nand2_1 from their CDL
    with extracted wiring, the ag_inv_4-sized clock driver."""
    out = flop_subckt(candidate, rule)
    for cell in ("inv", "nand2", "clock"):
        out += probe.subckt(cell, wiring)
    return out


# ---------------------------------------------------------------- reading

MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def read_measures(path, names, optional=()):
    """{name: value} of the named measures in an ngspice log.  A missing
    log, a missing or repeated name, a value that is not a finite number,
    and a measure ngspice reports as failed all fail, except that a measure
    among OPTIONAL may be absent (ngspice reports its failure on stderr)."""
    wanted = {name.lower() for name in names}
    optional = {name.lower() for name in optional}
    if not os.path.isfile(path):
        raise FlopError(f"{path} is missing")
    found = {}
    with open(path, errors="replace") as f:
        for number, line in enumerate(f, 1):
            words = line.split()
            if len(words) >= 2 and words[0].lower() in wanted and "failed" in line.lower():
                raise FlopError(f"{path}:{number}: measure {words[0]} failed")
            m = MEASURE.match(line)
            if not m or m.group(1).lower() not in wanted:
                continue
            name = m.group(1).lower()
            try:
                value = float(m.group(2))
                if not math.isfinite(value):
                    raise ValueError
            except ValueError:
                raise FlopError(f"{path}:{number}: cannot read '{line.strip()}'") from None
            if name in found:
                raise FlopError(f"{path}:{number}: measure {name} given twice")
            found[name] = value
    missing = sorted(wanted - set(found) - optional)
    if missing:
        raise FlopError(f"{path}: no measure {', '.join(missing)}")
    return found


def judge_trial(measured, key, direction, reference):
    """One trial flop: (criterion holds, {tcq, setup}).  A Q that kept its
    old value fails the criterion; an undecided Q fails the run."""
    new = 1 if direction == "rise" else 0
    if logic_value(measured[f"{key}_final"], f"{key} Q") != new:
        return False, None
    if f"{key}_q" not in measured:
        raise FlopError(f"{key}: Q took the new value with no crossing after the edge")
    tcq = measured[f"{key}_q"] - measured["clk_pin"]
    record = {"tcq": tcq, "setup": measured["clk_pin"] - measured[f"{key}_d"]}
    if reference is None:
        return True, record
    return within_growth(tcq, reference), record


def worst(values):
    """The key of the greatest value; unequal values in either order."""
    if not values:
        raise FlopError("no value to pick from")
    return max(sorted(values), key=lambda key: values[key])


# ---------------------------------------------------------------- runs

class Runner:
    def __init__(self, build, pdk_root):
        self.build, self.pdk_root = build, pdk_root
        os.makedirs(build, exist_ok=True)
        self.libraries = {c: probe.fet_library(pdk_root, c, build) for c in CORNERS}
        self.start = time.time()
        self.low_limits = os.path.join(build, "low.limits.toml")
        with open(self.low_limits, "w") as f:
            f.write("# Corners at the stretch supply, written by studies/sizing/flop.py\n")
            for corner in CORNERS:
                f.write(f'[[corner]]\nname = "{corner}_025C_0v30"\nprocess = "{corner}"\n'
                        f"vdd = {LOW_VDD}\ntemp = 25\n")

    def run(self, folder, deck):
        """Render DECK with char/deck.tcl bench and run it: {measure: value}."""
        begun = time.time()
        where = os.path.join(self.build, folder)
        os.makedirs(where, exist_ok=True)
        low = deck.vdd != VDD
        corner_name = f"{deck.corner}_025C_0v{'30' if low else '50'}"
        spec, netlist = deck.spec(corner_name)
        with open(os.path.join(where, "netlist.sp"), "w") as f:
            f.write("* bench netlist, written by studies/sizing/flop.py\n" + "\n".join(netlist) + "\n")
        with open(os.path.join(where, "bench.spec"), "w") as f:
            f.write("# Bench spec, written by studies/sizing/flop.py\n" + "\n".join(spec) + "\n")
        command = ["tclsh", DECK, "bench", os.path.join(where, "bench.spec"),
                   os.path.join(where, "deck.sp")]
        if low:
            command += ["-limits", self.low_limits]
        proc = subprocess.run(command, capture_output=True, text=True)
        if proc.returncode != 0:
            raise FlopError(f"char/deck.tcl bench in {folder}: {(proc.stderr or proc.stdout).strip()}")
        with open(os.path.join(where, "deck.sp")) as f:
            text = f.read()
        status, _ = run_deck(where, text, self.pdk_root)
        print(f"[{time.time() - self.start:7.1f} s] {folder}: {time.time() - begun:.1f} s",
              flush=True)
        if status != 0:
            raise FlopError(f"ngspice failed in {folder} (exit {status})")
        return read_measures(os.path.join(where, "ngspice.log"), deck.names(), deck.optional)


def setup_deck(name, corner, runner, bench_cells, trials):
    """Trial flops on one clock: trials {key: (direction, D source time
    relative to the capturing edge)}, and the two references."""
    everyone = dict(trials, ref_rise=("rise", REFERENCE), ref_fall=("fall", REFERENCE))
    deck = Deck(f"{CELL} setup, {name}", corner, VDD, runner.libraries[corner], bench_cells,
                edge(0) + PERIOD, MAXSTEP[corner], SLEW)
    deck.clock([edge(0), edge(0) + PERIOD / 2], everyone)
    for key, (direction, at) in sorted(everyone.items()):
        new = 1 if direction == "rise" else 0
        deck.flop(key, 1 - new, [edge(0) + at], 1 - new)
        deck.when(f"{key}_d", f"{key}d", "cross", 0)
        deck.when(f"{key}_q", f"{key}q", "cross", edge(0) - LEAD)
        deck.optional.add(f"{key}_q")
        deck.find(f"{key}_final", f"{key}q", deck.stop - SAMPLE)
    deck.when("clk_pin", "clk", "rise", edge(0) - LEAD - 400e-9)
    deck.when("clk_driver", "clkpre", "fall", edge(0) - LEAD - 400e-9)
    return deck


def setup_search(runner, name, corner, bench_cells):
    """Both D edges by the path probe's growth criterion: {direction: {setup, tcq}} of the
    latest trial that holds, the references' CLK-to-Q and the clock edge."""
    runs = 0
    found = {}

    def judge(points):
        nonlocal runs
        trials, labels = probe.trial_labels(points)
        folder = f"{name}_{corner}_setup{runs}"
        runs += 1
        measured = runner.run(folder, setup_deck(name, corner, runner, bench_cells, trials))
        try:
            for direction in ("rise", "fall"):
                holds, record = judge_trial(measured, f"ref_{direction}", direction, None)
                if not holds:
                    raise FlopError(f"the reference flop does not take its {direction} "
                                    "with early D")
                found[direction] = record["tcq"]
            found["edge"] = measured["clk_pin"] - measured["clk_driver"]
            out = {label: judge_trial(measured, label, direction, found[direction])
                   for label, (direction, _) in trials.items()}
        except FlopError as e:
            raise FlopError(f"{folder}: {e}")
        return {key: out[label] for key, label in labels.items()}

    result = bisect(judge, {direction: BRACKET for direction in ("rise", "fall")})
    out = {"edge": found["edge"]}
    for direction, (_, record) in result.items():
        out[direction] = dict(record, reference=found[direction])
    return out


def total(result):
    """Clock edge + CLK-to-Q with early D + setup, per D edge, and the worse."""
    sums = {d: result["edge"] + result[d]["reference"] + result[d]["setup"]
            for d in ("rise", "fall")}
    return sums, worst(sums)


# ---------------------------------------------------------------- keepers

def write_deck(name, corner, runner, bench_cells, vdd, period):
    """One flop, D toggled early in each low half: 1, 0, 1, 0 from Q = 0.
    The master node m must take D within each low half and the slave node
    s its complement within each high half."""
    scale = period / PERIOD
    cycles = 4
    deck = Deck(f"{CELL} writes, {name}", corner, vdd,
                runner.libraries[corner], bench_cells, edge(cycles, period) + SAMPLE,
                MAXSTEP[corner] * scale, SLEW * scale)
    at = []
    for k in range(cycles):
        at += [edge(k, period), edge(k, period) + period / 2]
    deck.clock(at, {"w": None})
    deck.flop("w", 1, [edge(k, period) - period / 4 for k in range(1, cycles)], 0)
    for k in range(cycles):
        deck.find(f"m{k}", "xw.m", edge(k, period) - SAMPLE * scale)
        deck.find(f"s{k}", "xw.s", edge(k, period) + period / 2 - SAMPLE * scale)
        deck.find(f"q{k}", "wq", edge(k, period) + period / 2 - SAMPLE * scale)
    return deck


def judge_writes(measured, vdd, cycles=4):
    """Each write: m = D at the end of the low half, s = !D and Q = D at the
    end of the high half.  Returns the number of writes checked."""
    for k in range(cycles):
        d = 1 - k % 2
        for node, want in (("m", d), ("s", 1 - d), ("q", d)):
            got = logic_value(measured[f"{node}{k}"], f"cycle {k} {node}", vdd)
            if got != want:
                raise FlopError(f"cycle {k}: {node} is {got}, the write gives {want}")
    return 3 * cycles


def hold_deck(name, corner, runner, bench_cells, level):
    """Two flops written 1 and 0 at the capturing edge, then the clock
    stopped LEVEL ("low" or "high") for HOLD_PERIODS periods while each D
    toggles once a period; Q and the latch that holds are read before each
    toggle."""
    stop = edge(HOLD_PERIODS + 1) + SAMPLE
    deck = Deck(f"{CELL} retention, clock stopped {level}, {name}", corner, VDD,
                runner.libraries[corner], bench_cells, stop, MAXSTEP[corner], SLEW)
    at = [edge(0)] + ([edge(0) + PERIOD / 2] if level == "low" else [])
    deck.clock(at, {"h1": None, "h0": None})
    toggles = [edge(k) + 3 * PERIOD / 4 for k in range(HOLD_PERIODS)]
    held = "s" if level == "low" else "m"
    for key, value in (("h1", 1), ("h0", 0)):
        deck.flop(key, value, toggles, 1 - value)
        for k in range(HOLD_PERIODS):
            at = toggles[k] + PERIOD - SAMPLE
            deck.find(f"{key}_q{k}", f"{key}q", at)
            deck.find(f"{key}_n{k}", f"x{key}.{held}", at)
    return deck


def judge_hold(measured, level):
    """Q and the holding latch's node keep the written value through every
    period: s (= !Q) with the clock low, m (= Q) with it high."""
    for key, value in (("h1", 1), ("h0", 0)):
        node_value = 1 - value if level == "low" else value
        for k in range(HOLD_PERIODS):
            for what, want in (("q", value), ("n", node_value)):
                got = logic_value(measured[f"{key}_{what}{k}"], f"{key} period {k} {what}")
                if got != want:
                    raise FlopError(f"{key}, clock stopped {level}: period {k + 1}: "
                                    f"{'Q' if what == 'q' else 'the held node'} is {got}, "
                                    f"not {want}")
    return 2 * 2 * HOLD_PERIODS


# ---------------------------------------------------------------- report

def choose(sums, fingers):
    """The fewest fingers among the candidates whose worse sum at ss lies
    within one bisection step of the least; the lesser sum between equals."""
    step = (BRACKET[1] - BRACKET[0]) / 2 ** STEPS
    least = sums[min(sorted(sums), key=lambda name: sums[name])] if sums else None
    if least is None:
        raise FlopError("no candidate to choose from")
    near = [name for name in sorted(sums) if sums[name] <= least + step]
    return min(near, key=lambda name: (fingers[name], sums[name]))


def ns(seconds):
    return f"{seconds * 1e9:.1f}"


def candidate_table(results, names):
    lines = ["| candidate | fingers | columns | sites (estimate) | corner | clock edge ns "
             "| CLK-to-Q rise/fall ns | setup D rise/fall ns | sum D rise/fall ns | worse ns |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name in names:
        fingers, columns, sites = area(CANDIDATES[name])
        for corner in CORNERS:
            r = results[name][corner]
            sums, edge_name = total(r)
            lines.append(
                f"| {name} | {fingers} | {columns} | {sites} | {corner} | {ns(r['edge'])} | "
                f"{ns(r['rise']['reference'])}/{ns(r['fall']['reference'])} | "
                f"{ns(r['rise']['setup'])}/{ns(r['fall']['setup'])} | "
                f"{ns(sums['rise'])}/{ns(sums['fall'])} | {ns(sums[edge_name])} (D {edge_name}) |")
    return lines


def main():
    parser = argparse.ArgumentParser(
        description=__doc__ + ": clock edge + CLK-to-Q + setup of each candidate at ss and "
        "tt under the block's loads, then the chosen one's writes, retention and writes "
        f"at {LOW_VDD} V; the summary goes to stdout and BUILD/summary.md (`make flop`).  "
        "Needs PDK_ROOT, ngspice and tclsh.")
    parser.add_argument("--build", default="build/flop", help="the runs' folder (%(default)s)")
    parser.add_argument("--extracted", default="build/extracted",
                        help="the drawn cells' extracted netlists (%(default)s)")
    parser.add_argument("--candidates", nargs="*", default=list(CANDIDATES),
                        help="candidates to run (%(default)s)")
    parser.add_argument("--chosen", help="skip the choice and check this candidate's keepers")
    parser.add_argument("--search-only", action="store_true",
                        help="stop after the candidates' table")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once (%(default)s)")
    args = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FlopError("PDK_ROOT is not set")
    unknown = sorted(set(args.candidates + ([args.chosen] if args.chosen else [])) - set(CANDIDATES))
    if unknown or not args.candidates:
        raise FlopError(f"candidates are {', '.join(CANDIDATES)}; not {', '.join(unknown)}")
    commit = probe.commit_name(ROOT)
    command = "make flop" if os.environ.get("MAKELEVEL") else " ".join(sys.argv)
    build = os.path.abspath(args.build)
    os.makedirs(build, exist_ok=True)

    # Read the drawn cells' wiring and the rule for the flop's own nodes
    extracted = probe.read_extracted(args.extracted)
    rule = probe.wiring_rule(extracted)
    wiring = {cell: probe.node_wiring(cell, extracted, rule) for cell in ("inv", "nand2", "clock")}
    print(f"wiring from {args.extracted}: {rule[0] * 1e15:.3f} fF per gate on an input pin, "
          f"{rule[1] * 1e15:.3f} fF per device terminal elsewhere")
    runner = Runner(build, pdk_root)

    # Search each candidate's setup at each corner
    results = {name: {} for name in args.candidates}
    with ThreadPoolExecutor(args.jobs) as pool:
        jobs = {(name, corner): pool.submit(setup_search, runner, name, corner,
                                            cells(CANDIDATES[name], wiring, rule))
                for name in args.candidates for corner in CORNERS}
        for (name, corner), job in jobs.items():
            results[name][corner] = job.result()
    sums = {name: total(results[name]["ss"])[0][total(results[name]["ss"])[1]]
            for name in args.candidates}
    order = sorted(args.candidates, key=lambda name: sums[name])
    table = candidate_table(results, order)
    chosen = args.chosen or choose(sums, {name: area(CANDIDATES[name])[0] for name in sums})
    print("\n".join(table))
    print(f"least worse sum at ss: {order[0]}; chosen and checked: {chosen}")
    if args.search_only:
        return 0

    # Check the chosen one's writes and retention at both corners, and writes at LOW_VDD
    bench_cells = cells(CANDIDATES[chosen], wiring, rule)
    checks = []
    with ThreadPoolExecutor(args.jobs) as pool:
        jobs = {}
        for corner in CORNERS:
            jobs[("write", corner)] = pool.submit(
                runner.run, f"{chosen}_{corner}_write",
                write_deck(chosen, corner, runner, bench_cells, VDD, PERIOD))
            jobs[("low", corner)] = pool.submit(
                runner.run, f"{chosen}_{corner}_write_0v30",
                write_deck(chosen, corner, runner, bench_cells, LOW_VDD, LOW_PERIOD))
            for level in ("low", "high"):
                jobs[(level + "_hold", corner)] = pool.submit(
                    runner.run, f"{chosen}_{corner}_hold_{level}",
                    hold_deck(chosen, corner, runner, bench_cells, level))
        for (kind, corner), job in jobs.items():
            measured = job.result()
            if kind == "write":
                n = judge_writes(measured, VDD)
                checks.append(f"| writes, {VDD} V, period {ns(PERIOD)} ns | {corner} | {n} reads right |")
            elif kind == "low":
                n = judge_writes(measured, LOW_VDD)
                checks.append(f"| writes, {LOW_VDD} V, period {LOW_PERIOD * 1e6:g} us | {corner} | "
                              f"{n} reads right |")
            else:
                level = kind.split("_")[0]
                n = judge_hold(measured, level)
                checks.append(f"| retention, clock stopped {level}, {HOLD_PERIODS} periods "
                              f"| {corner} | {n} reads right |")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    text = [f"Run: `{command}` at commit {commit}, {cpu / 60:.1f} CPU-minutes.", ""] + table + [
        "", f"Chosen: {chosen}.", "", "| check | corner | result |", "|---|---|---|"] + sorted(checks)
    print("\n".join(text[len(table) + 2:]))
    with open(os.path.join(build, "summary.md"), "w") as f:
        f.write("\n".join(text) + "\n")
    print(f"wrote {os.path.join(args.build, 'summary.md')}")
    print(f"CPU time: {cpu / 60:.1f} CPU-minutes ({time.time() - runner.start:.0f} s wall)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlopError as e:
        print(f"flop.py: {e}", file=sys.stderr)
        sys.exit(1)
    except probe.PathError as e:
        print(f"flop.py: {e}", file=sys.stderr)
        sys.exit(1)
