# Path probe checks

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]

# Run Python code with studies/sizing/path.py imported as `path`; return
# {exit status, output}
proc probe {code} {
    set folder [agtest::path studies sizing]
    set prelude "import sys\nsys.dont_write_bytecode = True\nsys.path.insert(0, r'$folder')"
    agtest::run [agtest::python] -c "$prelude\nimport path\n$code"
}

# Return the output of code that must exit 0
proc probe_ok {code} {
    lassign [probe $code] status out
    if {$status != 0} { error "python exited $status:\n$out" }
    return $out
}

# Print the class and message of the PathError that code raises
set raises {
def raises(f, *args):
    try:
        f(*args)
    except path.PathError as e:
        print("PathError:", e)
    else:
        print("no error")
}

# A fake trial flop's measurements: Q final value, CLK-to-Q growth over a
# 300 ns reference
set trial {
def trial(final, growth):
    clk = 1.4e-6
    return {"k_final": final, "clk_capture": clk, "k_d": clk - 2e-7,
            "k_q": clk + 300e-9 * (1 + growth)}
}

# Bisection: the latest point that holds, several brackets in lockstep
test path-1.1 {bisection finds each threshold, both brackets in both orders} -body {
    probe_ok {
threshold = {"rise": 123.4, "fall": -250.0}
calls = []
def judge(points):
    calls.append(points)
    return {k: (v <= threshold[k[0] if isinstance(k, tuple) else k], {"at": v})
            for k, v in points.items()}
a = path.bisect(judge, {"rise": (-700.0, 500.0), "fall": (500.0, -700.0)}, 8)
b = path.bisect(judge, {"rise": (500.0, -700.0), "fall": (-700.0, 500.0)}, 8)
step = 1200.0 / 2 ** 8
for found in (a, b):
    for n in ("rise", "fall"):
        point, record = found[n]
        assert point <= threshold[n] < point + step, (n, point)
        assert record["at"] == point
print(a == b, len(calls))
    }
} -result {True 18}

test path-1.2 {a bracket whose ends both hold fails} -body {
    probe_ok "$raises
raises(path.bisect, lambda p: {k: (True, None) for k in p}, {'rise': (-700.0, 500.0)}, 8)"
} -match glob -result {PathError: rise: the bracket * does not hold the change (both ends hold)}

test path-1.3 {a bracket whose ends both fail fails} -body {
    probe_ok "$raises
raises(path.bisect, lambda p: {k: (False, None) for k in p}, {'fall': (-700.0, 500.0)}, 8)"
} -match glob -result {PathError: fall: the bracket * does not hold the change (both ends fail)}

# Picks: the worst case and the least sum, unequal values in both orders
test path-2.1 {the worst pick takes the greater, in both orders} -body {
    probe_ok {
print(path.pick({(0, "rise"): 1.5e-6, (1, "fall"): 1.6e-6}, max),
      path.pick({(0, "rise"): 1.6e-6, (1, "fall"): 1.5e-6}, max))
    }
} -result {(1, 'fall') (0, 'rise')}

test path-2.2 {the least pick takes the smaller, in both orders} -body {
    probe_ok {
print(path.pick({"dual": 1.62e-6, "prefix": 1.59e-6}, min),
      path.pick({"dual": 1.59e-6, "prefix": 1.62e-6}, min))
    }
} -result {prefix dual}

test path-2.3 {a pick from nothing fails} -body {
    probe_ok "$raises
raises(path.pick, {}, max)"
} -result {PathError: no case to pick from}

# The 10 % criterion on CLK-to-Q
test path-3.1 {CLK-to-Q grown by just under 10 % holds} -body {
    probe_ok "$trial
print(path.judge_setup(trial(0.5, 0.0999), 'k', 'rise', 300e-9)\[0\])"
} -result {True}

test path-3.2 {CLK-to-Q grown by just over 10 % fails} -body {
    probe_ok "$trial
print(path.judge_setup(trial(0.5, 0.1001), 'k', 'rise', 300e-9)\[0\])"
} -result {False}

test path-3.3 {a flop that keeps its old value fails the criterion} -body {
    probe_ok "$trial
print(path.judge_setup(trial(0.0, 0.0), 'k', 'rise', 300e-9)\[0\])"
} -result {False}

# Missing or garbled measurements
test path-4.1 {a missing CLK-to-Q fails} -body {
    probe_ok "$trial$raises
res = trial(0.5, 0.0)
del res\['k_q'\]
raises(path.judge_setup, res, 'k', 'rise', 300e-9)"
} -result {PathError: measurement k_q is missing or garbled}

test path-4.2 {a measurement that is not a number fails} -body {
    probe_ok "$trial$raises
res = trial(0.5, 0.0)
res\['clk_capture'\] = float('nan')
raises(path.judge_setup, res, 'k', 'rise', 300e-9)"
} -result {PathError: measurement clk_capture is missing or garbled}

test path-4.3 {a garbled line in ngspice's output fails through run_deck} -body {
    agtest::pdk_root
    # An ngspice that prints one measurement with two decimal points
    set bin [agtest::tmpdir bin]
    set f [open [file join $bin ngspice] w]
    puts $f "#!/bin/sh"
    puts $f "echo 'k_final             =  5.000000e-01'"
    puts $f "echo 'clk_capture         =  1.400000e-06'"
    puts $f "echo 'k_d                 =  1.200000e-06'"
    puts $f "echo 'k_q                 =  1.7.0e-06'"
    close $f
    file attributes [file join $bin ngspice] -permissions 0755
    set folder [agtest::tmpdir run]
    set saved $::env(PATH)
    set ::env(PATH) "$bin:$saved"
    try {
        probe_ok "$raises
import os, sizing
rc, res = sizing.run_deck(r'$folder', '* empty\\n', os.environ\['PDK_ROOT'\])
print('exit', rc)
raises(path.judge_setup, res, 'k', 'rise', 300e-9)"
    } finally {
        set ::env(PATH) $saved
    }
} -result {exit 0
PathError: measurement k_q is missing or garbled}

# An undecided Q lies between 10 % and 90 % of VDD
test path-5.1 {values just inside each rail's 10 % are decided} -body {
    probe_ok {print(path.logic_value(0.0499, "Q"), path.logic_value(0.4501, "Q"))}
} -result {0 1}

test path-5.2 {values just past 10 % of VDD from a rail are undecided} -body {
    probe_ok "$raises
raises(path.logic_value, 0.0501, 'Q')
raises(path.logic_value, 0.4499, 'Q')"
} -result {PathError: Q is undecided at 50 mV
PathError: Q is undecided at 450 mV}

test path-5.3 {an undecided trial Q fails the criterion} -body {
    probe_ok "$trial
print(path.judge_setup(trial(0.25, 0.0), 'k', 'rise', 300e-9))"
} -result {(False, None)}

test path-5.4 {an undecided reference Q fails the run} -body {
    probe_ok "$trial$raises
raises(path.judge_setup, trial(0.25, 0.0), 'k', 'rise', None)"
} -result {PathError: k Q is undecided at 250 mV}

test path-5.5 {an undecided capturing Q in the path run fails} -body {
    probe_ok "$raises
s = path.STRUCTURES\['ripple'\]
adder = s\['build'\]()
res = {'clk_rise': 1.4e-6, 'clk_fall': 5.4e-6, 'clk_slew': 2.5e-7}
for k, cand in enumerate(s\['candidates'\]):
    _, before, after = path.trace(adder, cand)
    for tag, start, logic in (('rise', 1.5e-6, after), ('fall', 5.5e-6, before)):
        p = f'k{k}_{tag}_'
        for i in range(len(cand.nets)):
            res\[p + str(i)\] = start + i * 1e-7
        res\[p + 'ckn'\] = start - 5e-8
        res\[p + 'd'\] = 0.5 * logic\['d7'\]
        res\[p + 'q'\] = 0.5 * logic\['d7'\]
print(len(path.path_results(res, 'ripple')\[0\]))
res\['k1_fall_q'\] = 0.3
raises(path.path_results, res, 'ripple')"
} -result {4
PathError: ripple k1 fall: the capturing Q is undecided at 300 mV}

# The path's logic: every net switches, every other input holds or is masked
set toy {
def toy(last, pins):
    adder = path.Adder()
    adder.gate("inv", {"A": "b0"}, "wn")
    adder.gate("inv", {"A": "wn"}, "w")
    adder.gate(last, pins, "d7")
    return adder
}

test path-6.1 {a path through gates that are not joined fails} -body {
    probe_ok "$raises
adder = path.ripple()
nets = \['b0', 'gn0', 'c1', 'cn2', 'd7'\]
raises(path.trace, adder, path.Candidate('apart', 0b11111111, 0, 0, 'Q', nets))"
} -result {PathError: apart: no gate takes cn2 to d7}

test path-6.2 {a carry that cannot ripple fails} -body {
    probe_ok "$raises
s = path.STRUCTURES\['ripple'\]
nets = s\['candidates'\]\[0\].nets
raises(path.trace, s\['build'\](), path.Candidate('blocked', 0b11110111, 0, 0, 'Q', nets))"
} -result {PathError: blocked: cn4 does not switch}

test path-6.3 {an unmasked side input that switches fails} -body {
    probe_ok "$toy$raises
side = path.Candidate('side', 0, 0, 0, 'Q', \['b0', 'd7'\])
raises(path.trace, toy('nand2', {'A': 'b0', 'B': 'w'}), side)"
} -result {PathError: side: Xd7 input B (w) switches and is not masked}

test path-6.4 {a masked side input that switches passes} -body {
    probe_ok "$toy
pins = {'A1': 'b0', 'A2': 'a0', 'B1': 'w', 'B2': 'a1'}
masked = path.Candidate('masked', 1, 0, 0, 'Q', \['b0', 'd7'\])
steps, before, after = path.trace(toy('a22oi', pins), masked)
print(before\['d7'\], after\['d7'\])"
} -result {1 0}

# Wiring from the extracted cells
set cells {
def write_cells(folder, inv_a, nand2_a):
    import os
    text = {
        "ag_inv_1": ("A VGND VNB VPB VPWR Y", ["X0 Y A VGND VNB n", "X1 Y A VPWR VPB p"],
                     [f"Cw0 A VGND {inv_a}", "Cw1 Y VGND 1e-16"]),
        "ag_nand2_1": ("A B VGND VNB VPB VPWR Y",
                       ["X0 Y A n1 VNB n", "X1 n1 B VGND VNB n", "X2 Y A VPWR VPB p",
                        "X3 Y B VPWR VPB p"],
                       [f"Cw0 A VGND {nand2_a}", "Cw1 B VGND 1e-16", "Cw2 Y VGND 1e-16",
                        "Cw3 n1 VGND 1e-18"]),
        "ag_xor2_1": ("A B VGND VNB VPB VPWR X",
                      ["X0 inor A pn VPB p", "X1 inor A VGND VNB n", "X2 inor B VGND VNB n",
                       "X3 pa inor X VPB p", "X4 X inor VGND VNB n", "X5 pa B VPWR VPB p",
                       "X6 pn B VPWR VPB p", "X7 VPWR A pa VPB p", "X8 nx A X VNB n",
                       "X9 VGND B nx VNB n"],
                      ["Cw0 A B 1e-16", "Cw1 X VGND 1e-16", "Cw2 inor VGND 1e-16",
                       "Cw3 pa VGND 1e-16", "Cw4 pn VGND 1e-18", "Cw5 nx VGND 1e-18"]),
    }
    for cell, (ports, devices, caps) in text.items():
        with open(os.path.join(folder, cell + ".spice"), "w") as f:
            f.write("\n".join([f"* {cell}", f".subckt {cell} {ports}"] + devices + caps
                              + [f".ends {cell}"]) + "\n")
}

test path-7.1 {the input rule takes the greater per-gate figure, in both orders} -body {
    set a [agtest::tmpdir cells]
    set b [agtest::tmpdir cells]
    probe_ok "$cells
write_cells(r'$a', 8e-16, 2e-16)
write_cells(r'$b', 2e-16, 8e-16)
for folder in (r'$a', r'$b'):
    rule = path.wiring_rule(path.read_extracted(folder))
    print(round(rule\[0\] * 1e18), round(rule\[1\] * 1e18))"
} -result {400 50
400 50}

test path-7.2 {a missing extracted cell fails} -body {
    set a [agtest::tmpdir cells]
    probe_ok "$cells$raises
import os
write_cells(r'$a', 8e-16, 2e-16)
os.remove(os.path.join(r'$a', 'ag_nand2_1.spice'))
raises(path.read_extracted, r'$a')"
} -match glob -result {PathError: */ag_nand2_1.spice is missing: run `signoff extract*}

test path-7.3 {a garbled Cw line fails} -body {
    set a [agtest::tmpdir cells]
    probe_ok "$cells$raises
write_cells(r'$a', '8e-16x', 2e-16)
raises(path.read_extracted, r'$a')"
} -match glob -result {PathError: */ag_inv_1.spice:5: cannot read 'Cw0 A VGND 8e-16x'}

test path-7.4 {a cell with no Cw lines fails} -body {
    set a [agtest::tmpdir cells]
    probe_ok "$cells$raises
import os
write_cells(r'$a', 8e-16, 2e-16)
name = os.path.join(r'$a', 'ag_inv_1.spice')
lines = \[l for l in open(name) if not l.startswith('Cw')\]
open(name, 'w').writelines(lines)
raises(path.read_extracted, r'$a')"
} -match glob -result {PathError: */ag_inv_1.spice: no Cw line}

# The kit's FET models
test path-8.1 {a kit library without the corner's section fails} -body {
    set kit [agtest::tmpdir kit]
    file mkdir [file join $kit sky130A libs.tech combined]
    set f [open [file join $kit sky130A libs.tech combined sky130.lib.spice] w]
    puts $f ".lib tt\n.include continuous/models_fet.spice\n.endl tt"
    close $f
    probe_ok "$raises
raises(path.fet_library, r'$kit', 'ss', r'$kit')"
} -match glob -result {PathError: */sky130.lib.spice has no section ss}

test path-8.2 {the kit's ss section yields its FET files only} -body {
    set pdk [agtest::pdk_root]
    set out [agtest::tmpdir lib]
    probe_ok "
name = path.fet_library(r'$pdk', 'ss', r'$out')
for line in open(name):
    if line.startswith('.include'):
        print(line.split('/')\[-1\].strip())"
} -result {parameters_fet_ss.spice
parameters_res_nom.spice
parameters_cap_nom.spice
models_global.spice
models_fet.spice}

# The drawn cells' devices from their CDL
set cdl {
def write_cdl(folder, lines):
    import os
    with open(os.path.join(folder, "ag_toy_1.cdl"), "w") as f:
        f.write("\n".join(["** toy", ".subckt ag_toy_1 A VGND VNB VPB VPWR Y"] + lines
                          + [".ends"]) + "\n")
}
set nfet "sky130_fd_pr__nfet_01v8_lvt"
set pfet "sky130_fd_pr__pfet_01v8"

test path-9.1 {a CDL device gives its finger width, length and fingers} -body {
    set a [agtest::tmpdir cdl]
    probe_ok "$cdl
write_cdl(r'$a', \['XMP0 Y A VPWR VPB $pfet L=0.15 W=1.65 nf=3 m=1',
                  'XMN0 Y A VGND VNB $nfet L=0.35 W=0.42 nf=1 m=1'\])
print(path.drawn_body('ag_toy_1', r'$a'))"
} -result {[('XMP0', 'p', 'Y', 'A', 'VPWR', (0.55, 0.15, 3)), ('XMN0', 'n', 'Y', 'A', 'VGND', (0.42, 0.35, 1))]}

test path-9.2 {a missing CDL fails} -body {
    set a [agtest::tmpdir cdl]
    probe_ok "$raises
raises(path.drawn_body, 'ag_toy_1', r'$a')"
} -match glob -result {PathError: */ag_toy_1.cdl is missing}

test path-9.3 {a garbled size fails} -body {
    set a [agtest::tmpdir cdl]
    probe_ok "$cdl$raises
write_cdl(r'$a', \['XMN0 Y A VGND VNB $nfet L=0.35 W=0.42x nf=1 m=1'\])
raises(path.drawn_body, 'ag_toy_1', r'$a')"
} -match glob -result {PathError: */ag_toy_1.cdl:3: cannot read 'XMN0 Y A VGND VNB *'}

test path-9.4 {a device of another model fails} -body {
    set a [agtest::tmpdir cdl]
    probe_ok "$cdl$raises
write_cdl(r'$a', \['XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 nf=1 m=1'\])
raises(path.drawn_body, 'ag_toy_1', r'$a')"
} -match glob -result {PathError: */ag_toy_1.cdl:3: cannot read *}

test path-9.5 {a multiplier other than 1 fails} -body {
    set a [agtest::tmpdir cdl]
    probe_ok "$cdl$raises
write_cdl(r'$a', \['XMN0 Y A VGND VNB $nfet L=0.35 W=0.42 nf=1 m=2'\])
raises(path.drawn_body, 'ag_toy_1', r'$a')"
} -match glob -result {PathError: */ag_toy_1.cdl:3: cannot read *}

test path-9.6 {a CDL with no device fails} -body {
    set a [agtest::tmpdir cdl]
    probe_ok "$cdl$raises
write_cdl(r'$a', \[\])
raises(path.drawn_body, 'ag_toy_1', r'$a')"
} -match glob -result {PathError: */ag_toy_1.cdl has no device}

# The ledger: each structure with its own clock.  Synthetic path runs of
# ripple (dfxtp) and dual (dfxbp) whose clocks differ, as their flops' clock
# pins differ
set ledger {
def synthetic(name, slew, delay):
    """One structure's results at both corners: its clock SLEW (10-90 %) and
    DELAY after the source at ss, and two thirds of them at tt."""
    s = path.STRUCTURES[name]
    adder = s["build"]()
    out = {}
    for corner, scale in (("ss", 1.0), ("tt", 2 / 3)):
        res = {"clk_rise": path.edge(0) + delay * scale, "clk_fall": path.edge(2) + delay * scale,
               "clk_slew": slew * scale}
        for k, cand in enumerate(s["candidates"]):
            _, before, after = path.trace(adder, cand)
            for tag, logic in (("rise", after), ("fall", before)):
                start = path.edge(path.LAUNCHES[tag]) + delay * scale
                p = f"k{k}_{tag}_"
                for i in range(len(cand.nets)):
                    res[p + str(i)] = start + (i + 2) * 1e-7
                res[p + "ckn"] = start + 1e-7
                res[p + "d"] = res[p + "q"] = 0.5 * logic["d7"]
        found, clock = path.path_results(res, name)
        out[corner] = {"path": found, "clock": clock,
                       "setup": {d: {"setup": 3e-7, "tcq": 2e-7} for d in ("rise", "fall")}}
    return out

def clock_lines(results):
    """Each structure's name and the clock line of its own section."""
    text = path.ledger(results, (1.65e-16, 3.14e-16), "Run: synthetic.")
    for name in results:
        section = text.split("### " + path.STRUCTURES[name]["title"])[1].split("###")[0]
        print(name, [l for l in section.splitlines() if l.startswith("Clock")])
}

test path-10.1 {each structure's ledger gives its own clock, the unequal clocks in both orders} -body {
    probe_ok "$ledger
clock_lines({'ripple': synthetic('ripple', 408.1e-9, 284.7e-9),
             'dual': synthetic('dual', 483.8e-9, 325.7e-9)})
clock_lines({'ripple': synthetic('ripple', 483.8e-9, 325.7e-9),
             'dual': synthetic('dual', 408.1e-9, 284.7e-9)})"
} -result {ripple ['Clock on the 18 flop pins: 408.1 ns (10-90 %) at the pins, 284.7 ns after the source at ss; 272.1 ns (10-90 %) at the pins, 189.8 ns after the source at tt.']
dual ['Clock on the 18 flop pins: 483.8 ns (10-90 %) at the pins, 325.7 ns after the source at ss; 322.5 ns (10-90 %) at the pins, 217.1 ns after the source at tt.']
ripple ['Clock on the 18 flop pins: 483.8 ns (10-90 %) at the pins, 325.7 ns after the source at ss; 322.5 ns (10-90 %) at the pins, 217.1 ns after the source at tt.']
dual ['Clock on the 18 flop pins: 408.1 ns (10-90 %) at the pins, 284.7 ns after the source at ss; 272.1 ns (10-90 %) at the pins, 189.8 ns after the source at tt.']}

test path-10.2 {a missing or garbled clock measurement fails} -body {
    probe_ok "$raises
raises(path.path_results, {'clk_rise': 1.4e-6, 'clk_fall': 5.4e-6}, 'dual')
raises(path.path_results, {'clk_rise': float('nan'), 'clk_fall': 5.4e-6, 'clk_slew': 4e-7}, 'dual')"
} -result {PathError: measurement clk_slew is missing or garbled
PathError: measurement clk_rise is missing or garbled}


# Decks from char/deck.tcl: the probe's netlist inside the characteriser's
# head, its ideal sources with the characteriser's input shape
set bench {
def setup_bench(folder, pdk, trials):
    """The setup deck of (c) at ss with these trials, 0.1 fF on every
    node, rendered; without trials its path deck"""
    import os
    wiring = {cell: {node: 1e-16 for node in path.terminals(path.CELLS[cell].body())}
              for cell in path.CELLS}
    runner = path.Runner(folder, pdk)
    if trials:
        deck = path.setup_deck("dual", "ss", runner.libraries["ss"], wiring, trials)
    else:
        deck = path.path_deck("dual", "ss", runner.libraries["ss"], wiring)
    return runner, path.render(os.path.join(folder, "run"), deck), wiring

def crossing(text, name, level, up, after=0.0):
    """First time after AFTER at which source NAME passes LEVEL, up or down."""
    line = [l for l in text.splitlines() if l.startswith(f"V{name} ")][0]
    values = [float(x) for x in line.split("PWL(")[1].rstrip(")").split()]
    points = list(zip(values[0::2], values[1::2]))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t1 > after and ((v0 < level <= v1) if up else (v0 > level >= v1)):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise ValueError(f"V{name} never passes {level}")
}

test path-11.1 {the path deck's clock source crosses 50% at each edge, both ways, and takes 12 ns from 20% to 80%} -body {
    set a [agtest::tmpdir cells]
    set pdk [agtest::pdk_root]
    probe_ok "$bench
runner, text, wiring = setup_bench(r'$a', r'$pdk', {})
for k in range(4):
    e = path.edge(k)
    print(round((crossing(text, 'clk', 0.25, True, e - 1e-7) - e) * 1e12),
          round((crossing(text, 'clk', 0.25, False, e) - e - path.PERIOD / 2) * 1e12),
          round((crossing(text, 'clk', 0.4, True, e - 1e-7) - crossing(text, 'clk', 0.1, True, e - 1e-7)) * 1e12),
          round((crossing(text, 'clk', 0.1, False, e) - crossing(text, 'clk', 0.4, False, e)) * 1e12))"
} -result {0 0 12000 12000
0 0 12000 12000
0 0 12000 12000
0 0 12000 12000}

test path-11.2 {a setup trial's source crosses 50% at its time from the capturing edge; it rises for D's rise through the inverting shape and a22oi, falls for D's fall} -body {
    set a [agtest::tmpdir cells]
    set pdk [agtest::pdk_root]
    probe_ok "$bench
runner, text, wiring = setup_bench(r'$a', r'$pdk', {'rise': ('rise', -3e-7), 'fall': ('fall', 2e-7)})
e = path.edge(0)
for key, at in (('rise', -3e-7), ('fall', 2e-7)):
    up = 'PWL(0 0 ' in \[l for l in text.splitlines() if l.startswith(f'V{key}_source ')\]\[0\]
    print(key, up, round((crossing(text, key + '_source', 0.25, up) - e - at) * 1e12))"
} -result {rise True 0
fall False 0}

test path-11.3 {the deck has the characteriser's head on the kit's FET files, with KLU, and the probe's netlist} -body {
    set a [agtest::tmpdir cells]
    set pdk [agtest::pdk_root]
    probe_ok "$bench
runner, text, wiring = setup_bench(r'$a', r'$pdk', {'rise': ('rise', -3e-7)})
lines = text.splitlines()
print(lines\[1\].endswith('fet_ss.lib\" ss'), lines\[2\], lines\[4\])
print(lines\[5:10\])
print(sum(l.startswith('.meas tran ') for l in open(r'$a/run/netlist.sp')))"
} -result {True .temp 25 .option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17 gmin=1e-15
['vvgnd vgnd 0 0', 'vvnb vnb 0 0', 'vvpb vpb 0 0.5', 'vvpwr vpwr 0 0.5', '.option klu']
10}

test path-11.4 {a deck the writer refuses fails the run: a source edge starting before the one ahead ends} -body {
    set a [agtest::tmpdir cells]
    set pdk [agtest::pdk_root]
    probe_ok "$bench$raises
runner, text, wiring = setup_bench(r'$a', r'$pdk', {'rise': ('rise', -3e-7)})
deck = path.Deck('toy', 'ss', runner.libraries\['ss'\], wiring)
deck.source('s', 'snode', 0, \[1e-7, 1.1e-7\])
deck.stop = 2e-7
raises(runner.run, 'toy', deck.bench())"
} -match glob -result {PathError: char/deck.tcl bench */toy/bench.spec: deck: source s: the edge at 1.1e-07 s starts at *}

agtest::finish
