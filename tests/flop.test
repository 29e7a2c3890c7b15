# Flop bench checks

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]
source [agtest::path rules sky130.tcl]

# Run Python code with studies/sizing/flop.py imported as `flop`; return
# {exit status, output}
proc bench {code} {
    set folder [agtest::path studies sizing]
    set prelude "import sys\nsys.dont_write_bytecode = True\nsys.path.insert(0, r'$folder')"
    agtest::run [agtest::python] -c "$prelude\nimport flop\n$code"
}

# Return the output of code that must exit 0
proc bench_ok {code} {
    lassign [bench $code] status out
    if {$status != 0} { error "python exited $status:\n$out" }
    return $out
}

# Print the FlopError that a call raises
set raises {
def raises(f, *args):
    try:
        f(*args)
    except flop.FlopError as e:
        print("FlopError:", e)
    else:
        print("no error")
}

# A trial flop's measures: Q's final value, CLK-to-Q grown over 300 ns
set trial {
def trial(final, growth):
    clk = 1.4e-6
    return {"k_final": final, "clk_pin": clk, "k_d": clk - 2e-7,
            "k_q": clk + 300e-9 * (1 + growth)}
}

# A copy of the committed setup run's output with one line edited: every
# line holding OLD has it replaced by NEW (NEW "" drops the line)
proc edited_log {old new} {
    set f [open [agtest::path tests cases flop setup_ss.out] r]
    set lines [split [read $f] \n]
    close $f
    set out {}
    set n 0
    foreach line $lines {
        if {[string first $old $line] >= 0} {
            incr n
            if {$new eq ""} { continue }
            set line [string map [list $old $new] $line]
        }
        lappend out $line
    }
    if {!$n} { error "edited_log: no line holds '$old'" }
    set path [file join [agtest::tmpdir log] ngspice.out]
    set f [open $path w]
    puts -nonewline $f [join $out \n]
    close $f
    return $path
}

# Judge the six trial flops of a setup run's output, as setup_search does
set judge_log {
NAMES = [f"{k}_{m}" for k in ("ref_rise", "ref_fall", "rise_a", "rise_b", "fall_a", "fall_b")
         for m in ("d", "q", "final")] + ["clk_pin", "clk_driver"]
OPTIONAL = [f"{k}_q" for k in ("rise_a", "rise_b", "fall_a", "fall_b")]
def judge_log(name):
    m = flop.read_measures(name, NAMES, OPTIONAL)
    out = []
    for d in ("rise", "fall"):
        ref = flop.judge_trial(m, f"ref_{d}", d, None)[1]["tcq"]
        for end in "ab":
            out.append(f"{d}_{end} {flop.judge_trial(m, f'{d}_{end}', d, ref)[0]}")
    print(" ".join(out), f"edge {(m['clk_pin'] - m['clk_driver']) * 1e9:.1f}")
}

# --- bisection ----------------------------------------------------------------

test flop-1.1 {bisection finds each threshold, unequal ones, brackets in both orders} -body {
    bench_ok {
threshold = {"rise": 123.4, "fall": -250.0}
calls = []
def judge(points):
    calls.append(points)
    return {k: (v <= threshold[k[0] if isinstance(k, tuple) else k], {"at": v})
            for k, v in points.items()}
a = flop.bisect(judge, {"rise": (-700.0, 500.0), "fall": (500.0, -700.0)})
b = flop.bisect(judge, {"rise": (500.0, -700.0), "fall": (-700.0, 500.0)})
step = 1200.0 / 2 ** flop.STEPS
for found in (a, b):
    for n in ("rise", "fall"):
        point, record = found[n]
        assert point <= threshold[n] < point + step, (n, point)
        assert record["at"] == point
print(a == b, len(calls), flop.STEPS)
    }
} -result {True 18 8}

test flop-1.2 {a bracket whose ends both hold fails} -body {
    bench_ok "$raises
raises(flop.bisect, lambda p: {k: (True, None) for k in p}, {'rise': (-700e-9, 500e-9)})"
} -match glob -result {FlopError: rise: the bracket * does not hold the change (both ends hold)}

test flop-1.3 {a bracket whose ends both fail fails} -body {
    bench_ok "$raises
raises(flop.bisect, lambda p: {k: (False, None) for k in p}, {'fall': (-700e-9, 500e-9)})"
} -match glob -result {FlopError: fall: the bracket * does not hold the change (both ends fail)}

# --- the worse D edge -----------------------------------------------------------

test flop-2.1 {the sum takes the worse D edge, unequal values in both orders} -body {
    bench_ok {
def result(rise, fall):
    return {"edge": 100e-9, "rise": {"reference": 200e-9, "setup": rise},
            "fall": {"reference": 200e-9, "setup": fall}}
for r in (result(150e-9, 160e-9), result(160e-9, 150e-9)):
    sums, worse = flop.total(r)
    print(worse, round(sums[worse] * 1e9, 1))
    }
} -result {fall 460.0
rise 460.0}

test flop-2.3 {the choice takes fewer fingers within one step, the lesser sum past it} -body {
    bench_ok {
step = (flop.BRACKET[1] - flop.BRACKET[0]) / 2 ** flop.STEPS
for a, b in ((518.0e-9, 517.5e-9), (517.5e-9, 518.0e-9)):
    print(flop.choose({"big": a, "small": b}, {"big": 76, "small": 68}),
          flop.choose({"big": a, "small": a + step * 1.01}, {"big": 76, "small": 68}))
    }
} -result {small big
small big}

test flop-2.2 {a pick from nothing fails} -body {
    bench_ok "$raises
raises(flop.worst, {})"
} -result {FlopError: no value to pick from}

# --- the 10 % criterion ------------------------------------------------------------

test flop-3.1 {CLK-to-Q grown by just under 10 % holds} -body {
    bench_ok "$trial
print(flop.judge_trial(trial(0.5, 0.0999), 'k', 'rise', 300e-9)\[0\])"
} -result {True}

test flop-3.2 {CLK-to-Q grown by just over 10 % fails} -body {
    bench_ok "$trial
print(flop.judge_trial(trial(0.5, 0.1001), 'k', 'rise', 300e-9)\[0\])"
} -result {False}

test flop-3.3 {a Q that keeps its old value fails the criterion} -body {
    bench_ok "$trial
print(flop.judge_trial(trial(0.0, 0.0), 'k', 'rise', 300e-9)\[0\])"
} -result {False}

# --- undecided values ----------------------------------------------------------------

test flop-4.1 {values just inside each rail's 10 % are decided} -body {
    bench_ok {print(flop.logic_value(0.0499, "Q"), flop.logic_value(0.4501, "Q"),
                    flop.logic_value(0.0299, "Q", 0.3), flop.logic_value(0.2701, "Q", 0.3))}
} -result {0 1 0 1}

test flop-4.2 {an undecided trial Q fails the run, at either side of mid-rail} -body {
    bench_ok "$trial$raises
raises(flop.judge_trial, trial(0.0501, 0.0), 'k', 'fall', 300e-9)
raises(flop.judge_trial, trial(0.4499, 0.0), 'k', 'rise', 300e-9)"
} -result {FlopError: k Q is undecided at 50 mV
FlopError: k Q is undecided at 450 mV}

test flop-4.3 {an undecided node in a write or a retention run fails} -body {
    bench_ok "$raises
writes = {f'{n}{k}': (1 - k % 2 if n != 's' else k % 2) * 0.5 for k in range(4) for n in 'msq'}
print(flop.judge_writes(writes, 0.5))
raises(flop.judge_writes, dict(writes, s2=0.25), 0.5)
hold = {f'{key}_{w}{k}': 0.5 * (v if w == 'q' else 1 - v) for key, v in (('h1', 1), ('h0', 0))
        for w in 'qn' for k in range(flop.HOLD_PERIODS)}
print(flop.judge_hold(hold, 'low'))
raises(flop.judge_hold, dict(hold, h0_q9=0.3), 'low')"
} -result {12
FlopError: cycle 2 s is undecided at 250 mV
40
FlopError: h0 period 9 q is undecided at 300 mV}

test flop-4.4 {a write that lost and a state that flipped fail} -body {
    bench_ok "$raises
writes = {f'{n}{k}': (1 - k % 2 if n != 's' else k % 2) * 0.5 for k in range(4) for n in 'msq'}
raises(flop.judge_writes, dict(writes, m1=0.5), 0.5)
hold = {f'{key}_{w}{k}': 0.5 * v for key, v in (('h1', 1), ('h0', 0))
        for w in 'qn' for k in range(flop.HOLD_PERIODS)}
print(flop.judge_hold(hold, 'high'))
raises(flop.judge_hold, dict(hold, h1_n4=0.0), 'high')"
} -result {FlopError: cycle 1: m is 1, the write gives 0
40
FlopError: h1, clock stopped high: period 5: the held node is 0, not 1}

# --- the reader, on a setup run's output -----------------------------------------------

test flop-5.1 {a setup run's output is read and judged} -body {
    bench_ok "$judge_log
judge_log(r'[agtest::path tests cases flop setup_ss.out]')"
} -result {rise_a True rise_b False fall_a True fall_b False edge 160.2}

test flop-5.2 {a garbled value fails} -body {
    set log [edited_log {1.77210e-06} {1.7.210e-06}]
    bench_ok "$judge_log$raises
raises(judge_log, r'$log')"
} -match glob -result {FlopError: */ngspice.out:*: cannot read 'ref_rise_q          =   1.7.210e-06'}

test flop-5.3 {a missing measure fails} -body {
    set log [edited_log {clk_driver} {}]
    bench_ok "$judge_log$raises
raises(judge_log, r'$log')"
} -match glob -result {FlopError: */ngspice.out: no measure clk_driver}

test flop-5.4 {a measure given twice fails} -body {
    set log [edited_log {clk_pin } "clk_pin             =   1.41650e-06\nclk_pin "]
    bench_ok "$judge_log$raises
raises(judge_log, r'$log')"
} -match glob -result {FlopError: */ngspice.out:*: measure clk_pin given twice}

test flop-5.5 {a missing output file fails} -body {
    set missing [file join [agtest::tmpdir log] ngspice.out]
    bench_ok "$judge_log$raises
raises(judge_log, r'$missing')"
} -match glob -result {FlopError: */ngspice.out is missing}

test flop-5.6 {a trial Q that took the new value with no crossing fails} -body {
    set log [edited_log {rise_a_q} {}]
    bench_ok "$judge_log$raises
raises(judge_log, r'$log')"
} -result {FlopError: rise_a: Q took the new value with no crossing after the edge}

# --- the schematic against the bench ------------------------------------------------

# The CDL of cells/ag_dfxtp_1, written afresh into a temporary folder
proc fresh_cdl {} {
    agtest::need_tool xschem
    agtest::pdk_root
    file mkdir [file join $::env(HOME) .xschem]
    set out [agtest::tmpdir cdl]
    lassign [agtest::run bash [agtest::path scripts xschem_cdl.sh] ag_dfxtp_1 $out < /dev/null] code log
    if {$code != 0} { error "xschem_cdl.sh exited $code:\n$log" }
    return [file join $out ag_dfxtp_1.cdl]
}

# Compare a CDL's devices with the chosen candidate's bench netlist: count,
# then per device its model, gate, drain and source (either way round),
# and size
set compare {
def compare(name):
    body = {d[0]: d for d in flop.flop_body(flop.CANDIDATES[flop.CHOSEN])}
    cdl = {}
    for line in open(name):
        w = line.split()
        if w and w[0].startswith("X"):
            size = dict(x.split("=") for x in w[6:])
            cdl[w[0][1:]] = (w[5], w[1], w[2], w[3], w[4], float(size["W"]), float(size["L"]),
                             int(size["nf"]))
    faults = [f"{len(cdl)} devices in the CDL, {len(body)} in the bench"] \
        if len(cdl) != len(body) else []
    for key, (name_, kind, d, g, s, (w, l, nf)) in sorted(body.items()):
        model = flop.NMOS if kind == "n" else flop.PMOS
        bulk = "VNB" if kind == "n" else "VPB"
        got = cdl.get(key)
        if got is None:
            faults.append(f"{key} missing")
            continue
        m, cd, cg, cs, cb, cw, cl, cnf = got
        if (m, cg, cb) != (model, g, bulk) or {cd, cs} != {d, s} or \
                (round(cw, 3), cl, cnf) != (round(w * nf, 3), l, nf):
            faults.append(f"{key}: CDL {got}, bench {model} {d} {g} {s} {w * nf:.2f}/{l} nf={nf}")
    print("\n".join(faults) or f"{len(cdl)} devices alike")
}

test flop-6.1 {the schematic's CDL has the bench netlist's devices and nets} -body {
    set cdl [fresh_cdl]
    bench_ok "$compare
compare(r'$cdl')"
} -match glob -result {* devices alike}

test flop-6.2 {a CDL with one gate moved to another net differs} -body {
    set cdl [fresh_cdl]
    set f [open $cdl r]
    set text [read $f]
    close $f
    if {![regsub {(XMNM D )ckn } $text {\1ckp } text]} { error "no XMNM line" }
    set f [open $cdl w]
    puts -nonewline $f $text
    close $f
    bench_ok "$compare
compare(r'$cdl')"
} -match glob -result {MNM: CDL *, bench * D ckn m *}

test flop-6.3 {the rule table's sizes are the chosen candidate's} -body {
    set table {}
    foreach key [lsort [array names rules::R size.ag_dfxtp_1.*]] {
        lappend table [string range $key 16 end] $rules::R($key)
    }
    # Every nfet finger is the template's
    lappend table wn [format %.2f $rules::R(tpl.nfet_w)]
    bench_ok "
table = dict(zip(*\[iter('$table'.split())\] * 2))
sizes = flop.CANDIDATES\[flop.CHOSEN\]\['sizes'\]
want = {}
for group, (w, l, nf) in sizes.items():
    stage, kind = group.split('_')
    want\[f'n{kind}_{stage}'\] = str(nf)
    for key, value in (('ln_keep' if group == 'keep_n' else 'l' + kind, l), ('w' + kind, w)):
        if want.setdefault(key, f'{value:.2f}') != f'{value:.2f}':
            print('the candidate has two values of', key)
print(table == want, len(table))"
} -result {True 19}

# --- one short run ---------------------------------------------------------------------

test flop-7.1 {the chosen flop writes 1, 0, 1, 0 at tt, wiring set by hand} -body {
    agtest::need_tool ngspice
    set pdk [agtest::pdk_root]
    set out [agtest::tmpdir run]
    bench_ok "
import path as probe
rule = (1.65e-16, 3.14e-16)
wiring = {c: {n: 1e-16 for n in probe.terminals(probe.CELLS\[c\].body())}
          for c in ('inv', 'nand2', 'clock')}
cells = flop.cells(flop.CANDIDATES\[flop.CHOSEN\], wiring, rule)
runner = flop.Runner(r'$out', r'$pdk')
deck = flop.write_deck(flop.CHOSEN, 'tt', runner, cells, flop.VDD, flop.PERIOD)
print(flop.judge_writes(runner.run('write', deck), flop.VDD))"
} -match glob -result {*write: * s
12}

agtest::finish
