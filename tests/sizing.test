# Sizing study tests

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]

# Quote S as a Python string
proc pystr {s} {
    return "'[string map {\\ \\\\ ' \\'} $s]'"
}

# Run CODE in PYTHON_EXE after `import sizing as S`; return what it prints.
# A Python error fails the test with its traceback.
proc sizing_py {code} {
    set head "import sys\nsys.path.insert(0, [pystr [agtest::path benches sizing]])\nimport sizing as S\n"
    lassign [agtest::run [agtest::python] -c $head$code] status out
    if {$status != 0} { error "python exited $status:\n$out" }
    return $out
}

# Return "raised: MESSAGE" when CODE raises StudyError, else what it prints
proc study_error {code} {
    set body "try:\n"
    foreach line [split $code \n] { append body "    $line\n" }
    append body "except S.StudyError as e:\n    print('raised:', e)\n"
    sizing_py $body
}

# Rows for the choice: NAME DELAY_NS COLUMNS ?REASON?
proc pick {args} {
    set rows {}
    foreach r $args {
        lassign $r name delay columns reason
        lappend rows "dict(name='$name', delay=${delay}e-9, columns=$columns, reason='$reason')"
    }
    sizing_py "print(S.choose(\[[join $rows ,]\])\['name'\])"
}

# --- the choice ---------------------------------------------------------------

test sizing-1.1 {the least delay wins when no other is within 5 %, in both orders} -body {
    list [pick {fast 100 4} {slow 120 2}] [pick {slow 120 2} {fast 100 4}]
} -result {fast fast}

test sizing-1.2 {fewer columns win just inside 5 % of the least delay, in both orders} -body {
    list [pick {fast 100 4} {small 104.99 2}] [pick {small 104.99 2} {fast 100 4}]
} -result {small small}

test sizing-1.3 {the least delay wins just past 5 %, in both orders} -body {
    list [pick {fast 100 4} {small 105.01 2}] [pick {small 105.01 2} {fast 100 4}]
} -result {fast fast}

test sizing-1.4 {equal columns go to the lesser delay, in both orders} -body {
    list [pick {a 101 2} {b 100 2}] [pick {b 100 2} {a 101 2}]
} -result {b b}

test sizing-1.5 {a failing row is never chosen, however fast} -body {
    pick {failing 50 1 {ratio 1.300 at ss}} {passing 100 4}
} -result passing

test sizing-1.6 {no passing row gives no choice} -body {
    sizing_py "print(S.choose(\[dict(name='x', delay=1e-7, columns=1, reason='no')\]))"
} -result None

# --- the verdict ----------------------------------------------------------------

# Verdict of a candidate whose ss FO4 arcs have RISE and FALL (ns), every
# other load and corner balanced, settled, input slew 100 ns, step 1 ns
proc judged {rise fall {settled True} {slew 100}} {
    sizing_py [string map [list RISE $rise FALL $fall SETTLED $settled SLEW $slew] {
def load(rise, fall):
    return dict(rise=rise, fall=fall, in_slew=SLEW * 1e-9, settled=SETTLED)
figures = {c: {n: load(100e-9, 100e-9) for n in S.FANOUTS} for c in S.CORNERS}
figures["ss"][4] = load(RISE * 1e-9, FALL * 1e-9)
print(repr(S.verdict(figures, {c: 1e-9 for c in S.CORNERS})))
}]
}

test sizing-2.1 {ratio 1.2499 at ss passes, rise the slower or the fall} -body {
    list [judged 124.99 100] [judged 100 124.99]
} -result {'' ''}

test sizing-2.2 {ratio 1.2501 at ss fails, rise the slower or the fall} -body {
    list [judged 125.01 100] [judged 100 125.01]
} -result {{'ratio 1.250 at ss'} {'ratio 1.250 at ss'}}

test sizing-2.3 {an output that does not reach the rails fails} -body {
    string match "*not rail to rail*" [judged 100 100 False]
} -result 1

test sizing-2.4 {a step over 1/20 of the fastest input slew fails, one at 1/20 passes} -body {
    list [string match "*step 1 ns over 1/20*" [judged 100 100 True 19.99]] [judged 100 100 True 20]
} -result {1 ''}

# --- measurements -----------------------------------------------------------------

# Measures of one arc, named c0a0f4_NAME, as run_deck returns them
set arc_measures {tr=1e-7, tf=1.1e-7, sir=5e-8, sif=5e-8, sor=6e-8, sof=6e-8, v1=0.0, v2=0.5}

test sizing-3.1 {a complete arc gives its figures} -body {
    sizing_py "r = {'c0a0f4_' + k: v for k, v in dict($arc_measures).items()}
f = S.arc_figures(r, 'c0a0f4', False)
print(f\['rise'\], f\['fall'\], f\['settled'\])"
} -result {1e-07 1.1e-07 True}

test sizing-3.2 {a missing delay measurement fails and is named} -body {
    study_error "r = {'c0a0f4_' + k: v for k, v in dict($arc_measures).items() if k != 'tf'}
print(S.arc_figures(r, 'c0a0f4', False))"
} -result {raised: missing measurement c0a0f4_tf}

test sizing-3.3 {a missing energy measurement fails when probes are asked for} -body {
    study_error "r = {'c0a0f4_' + k: v for k, v in dict($arc_measures).items()}
print(S.arc_figures(r, 'c0a0f4', True))"
} -result {raised: missing measurement c0a0f4_e1}

test sizing-3.4 {a missing output slew leaves the arc short of the rails, never passed} -body {
    sizing_py "r = {'c0a0f4_' + k: v for k, v in dict($arc_measures).items() if k != 'sor'}
f = S.arc_figures(r, 'c0a0f4', False)
print(f\['settled'\], f\['out_slew'\])"
} -result {False None}

# --- wiring from extraction ---------------------------------------------------------

proc netlist {lines} {
    set path [file join [agtest::tmpdir wiring] ag_nand2_1.spice]
    set f [open $path w]
    puts $f ".subckt ag_nand2_1 A B VGND VNB VPB VPWR Y"
    foreach line $lines { puts $f $line }
    puts $f ".ends ag_nand2_1"
    close $f
    return $path
}

test sizing-4.1 {the wiring of a net sums every Cw line touching it} -body {
    set path [netlist {{Cw0 A B 1e-16} {Cw1 A VGND 2e-16} {Cw2 Y n1 5e-18}}]
    sizing_py "w = S.read_wiring([pystr $path])
print(' '.join(f'{n}={w\[n\]:.3g}' for n in ('A', 'B', 'Y', 'n1')))"
} -result {A=3e-16 B=1e-16 Y=5e-18 n1=5e-18}

test sizing-4.2 {a missing extraction fails} -body {
    set path [file join [agtest::tmpdir wiring] absent.spice]
    string match "raised: *absent.spice: missing*" [study_error "S.read_wiring([pystr $path])"]
} -result 1

test sizing-4.3 {a garbled Cw line fails, with its line number} -body {
    set out {}
    foreach bad {{Cw1 A VGND} {Cw1 A VGND 2e-16 extra} {Cw1 A VGND 2x-16} {Cw1 A A 2e-16}
                 {Cw1 A VGND -2e-16}} {
        set path [netlist [list {Cw0 A B 1e-16} $bad]]
        lappend out [string match "raised: *:3: cannot read*" [study_error "S.read_wiring([pystr $path])"]]
    }
    set out
} -result {1 1 1 1 1}

test sizing-4.4 {a candidate's net without an extracted counterpart fails} -body {
    set path [netlist {{Cw0 A B 1e-16} {Cw1 A Y 2e-16}}]
    study_error "S.net_wiring(S.read_wiring([pystr $path]), \['A', 'B', 'Y', 'n1'\], 'x')"
} -result {raised: x: no extracted counterpart of net n1}

# --- extracted netlists and LEF -----------------------------------------------------

test sizing-4.5 {an extracted netlist with other ports fails} -body {
    set path [netlist {{Cw0 A B 1e-16}}]
    set f [open $path r]
    set text [string map {"VPWR Y" "VPWR Z"} [read $f]]
    close $f
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    string match "raised: *ports A B VGND VNB VPB VPWR Z, expected*" \
        [study_error "S.extracted_dut('ag_nand2_1', [pystr $path])"]
} -result 1

# Sites of ag_inv_1 from a LEF whose SIZE line is LINE
proc sites_of {line} {
    set dir [agtest::tmpdir lef]
    set f [open [file join $dir ag_inv_1.lef] w]
    puts $f "MACRO ag_inv_1\n  CLASS CORE ;\n$line\nEND ag_inv_1"
    close $f
    study_error "print(S.sites('ag_inv_1', [pystr $dir], [pystr $dir])\[0\])"
}

test sizing-4.6 {sites come from the LEF's SIZE; a missing or fractional width fails} -body {
    list [sites_of "  SIZE 1.380 BY 2.720 ;"] \
        [string match "raised: *no SIZE line" [sites_of "  ORIGIN 0 0 ;"]] \
        [string match "raised: *not a whole number of sites" [sites_of "  SIZE 1.400 BY 2.720 ;"]]
} -result {3 1 1}

# --- second simulations ---------------------------------------------------------------

# The voltage at T of the piecewise-linear wave through POINTS {t v t v ...}
proc pwl {points t} {
    set v [lindex $points 1]
    foreach {t1 v1} $points {
        if {$t >= $t1} { set v $v1; set t0 $t1; set v0 $v1; continue }
        if {[info exists t0]} { set v [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}] }
        break
    }
    return $v
}

# Write a check run's waveform as ngspice's wrdata does, sampled every 1 ns
# (the synthetic run's step): kin crosses 0.25 V rising at 100 ns and falling
# at 1000 ns, kout falls WAVE_FALL ns and rises WAVE_RISE ns after them; all
# edges 20 ns long
proc waveform_file {wave_rise wave_fall} {
    set path [file join [agtest::tmpdir wave] waveform.txt]
    set in {0 0 90 0 110 0.5 990 0.5 1010 0}
    set fall [expr {100 + $wave_fall}]
    set rise [expr {1000 + $wave_rise}]
    set out [list 0 0.5 [expr {$fall - 10}] 0.5 [expr {$fall + 10}] 0 \
                 [expr {$rise - 10}] 0 [expr {$rise + 10}] 0.5]
    set f [open $path w]
    puts $f " time            v(kin)          v(kout)         "
    for {set t 0} {$t <= 2000} {incr t} {
        puts $f [format " %.8e  %.8e  %.8e " [expr {$t * 1e-9}] [pwl $in $t] [pwl $out $t]]
    }
    close $f
    return $path
}

# Judge a check run made of synthetic figures with the waveform WAVE: the AC
# capacitance C_AC fF at every level, pin charge for C_IN fF, supply charge
# for ENERGY fJ, FO4 delays RISE/FALL ns from the measure lines at the step
# (1 ns) and FINE_RISE/FINE_FALL ns at a quarter of it.  Returns the failed
# comparisons, "ok", or "raised: MESSAGE"
proc check_run {wave c_ac c_in energy rise fall fine_rise fine_fall} {
    set log [file join [agtest::tmpdir check] ngspice.log]
    set f [open $log w]
    for {set k 0} {$k <= 100} {incr k} { puts $f "ac [expr {0.005 * $k}] ${c_ac}e-15" }
    close $f
    study_error [string map [list LOG [pystr $log] WAVE [pystr $wave] CIN $c_in ENERGY $energy \
                                 RISE $rise FALL $fall FINE_RISE $fine_rise FINE_FALL $fine_fall] {
res = {}
for prefix, rise, fall in (("m", RISE, FALL), ("q", FINE_RISE, FINE_FALL)):
    res.update({f"{prefix}_tr": rise * 1e-9, f"{prefix}_tf": fall * 1e-9, f"{prefix}_sir": 5e-8,
                f"{prefix}_sif": 5e-8, f"{prefix}_sor": 5e-8, f"{prefix}_sof": 5e-8,
                f"{prefix}_v1": 0.0, f"{prefix}_v2": 0.5,
                f"{prefix}_e1": -ENERGY * 1e-15 / S.VDD, f"{prefix}_e2": -ENERGY * 1e-15 / S.VDD})
res.update(m_c1=-CIN * 1e-15 * S.VDD, m_c2=CIN * 1e-15 * S.VDD, m_p1=0.0, m_p2=0.5)
lines, fail = S.check_figures(LOG, WAVE, res, 0.0, 1e-9)
print(" ".join(sorted(fail)) or "ok")}]
}

# A check run whose measure lines give RISE/FALL ns at the step and at a
# quarter of it, and whose waveform gives WAVE {rise fall} ns
proc judged_check {c_ac c_in energy rise fall {wave {100 120}}} {
    check_run [waveform_file {*}$wave] $c_ac $c_in $energy $rise $fall $rise $fall
}

# (4 x 1 fF + 1 fF) x 0.25 V^2 / 2 = 0.625 fJ
test sizing-5.1 {consistent figures pass the four comparisons} -body {
    judged_check 1.0 1.0 0.7 100 120
} -result ok

test sizing-5.2 {an input capacitance off by a factor of 2 either way fails} -body {
    list [judged_check 2.0 1.0 0.7 100 120] [judged_check 0.5 1.0 0.7 100 120]
} -result {{input capacitance} {input capacitance}}

test sizing-5.3 {an energy off by a factor of 2 either way fails} -body {
    list [judged_check 1.0 1.0 1.4 100 120] [judged_check 1.0 1.0 0.35 100 120]
} -result {energy energy}

# The measure lines give the same figures at both steps, as a wrong measure
# line would; only the waveform's own crossings can tell
test sizing-5.4 {a delay doubled in the measure lines, or its edges swapped, fails against the waveform} -body {
    list [judged_check 1.0 1.0 0.7 200 120] [judged_check 1.0 1.0 0.7 100 240] \
        [judged_check 1.0 1.0 0.7 120 100] [judged_check 1.0 1.0 0.7 100 120 {120 100}]
} -result {{waveform crossings} {waveform crossings} {waveform crossings} {waveform crossings}}

# The small deck: the committed CDL's ag_inv_1 at tt with only the 1 fF wire
test sizing-5.5 {second simulations of ag_inv_1 at tt agree with the first} -body {
    agtest::need_tool ngspice
    agtest::pdk_root
    set build [agtest::tmpdir check]
    lassign [agtest::run [agtest::python] [agtest::path benches sizing sizing.py] check \
                 --corner tt --build $build] status out
    set got {}
    foreach line [split $out \n] {
        if {[regexp {^check ([a-z ]+): .*: (ok|FAIL)$} $line -> name verdict]} {
            puts "  $line"
            lappend got $name $verdict
        }
    }
    if {$status != 0 && $got eq ""} { error "sizing.py check exited $status:\n$out" }
    list $status $got
} -result {0 {{input capacitance} ok energy ok {time step} ok {waveform crossings} ok}}

test sizing-5.6 {a waveform delay just inside 2 time steps of the measure lines passes, just past fails} -body {
    set out {}
    foreach wave {{101.99 120} {98.01 120} {100 121.99} {100 118.01}} {
        lappend out [judged_check 1.0 1.0 0.7 100 120 $wave]
    }
    foreach wave {{102.01 120} {97.99 120} {100 122.01} {100 117.99}} {
        lappend out [judged_check 1.0 1.0 0.7 100 120 $wave]
    }
    set out
} -result {ok ok ok ok {waveform crossings} {waveform crossings} {waveform crossings} {waveform crossings}}

test sizing-5.7 {a delay that moves by over 2 % at a quarter of the step fails, rise or fall} -body {
    set wave [waveform_file 100 120]
    list [check_run $wave 1.0 1.0 0.7 100 120 102.1 120] \
        [check_run $wave 1.0 1.0 0.7 100 120 100 117.5] \
        [check_run $wave 1.0 1.0 0.7 100 120 101.9 122.3]
} -result {{time step} {time step} ok}

test sizing-5.8 {a missing waveform fails} -body {
    set wave [file join [agtest::tmpdir wave] absent.txt]
    string match "raised: *absent.txt: missing*" [check_run $wave 1.0 1.0 0.7 100 120 100 120]
} -result 1

# Run a consistent check on the 100/120 ns waveform with FROM replaced by TO
proc garbled {from to} {
    set wave [waveform_file 100 120]
    set f [open $wave r]
    set text [read $f]
    close $f
    if {[string first $from $text] < 0} { error "no '$from' in the waveform" }
    set f [open $wave w]
    puts -nonewline $f [string map [list $from $to] $text]
    close $f
    check_run $wave 1.0 1.0 0.7 100 120 100 120
}

test sizing-5.9 {a garbled waveform fails: columns, a number, a short row, time going back} -body {
    list [garbled "v(kout)" "v(kpout)"] \
        [garbled " 1.50000000e-07  5.00000000e-01" " 1.50000000e-07  5.0000x000e-01"] \
        [garbled " 1.50000000e-07  5.00000000e-01  5.00000000e-01 " " 1.50000000e-07  5.00000000e-01 "] \
        [garbled " 1.50000000e-07 " " 1.40000000e-07 "]
} -match glob -result {{raised: *waveform.txt:1: columns 'time v(kin) v(kpout)', expected 'time v(kin) v(kout)'} {raised: *waveform.txt:152: cannot read *} {raised: *waveform.txt:152: cannot read *} {raised: *waveform.txt:152: cannot read *}}

test sizing-5.10 {a waveform whose output never rises, or one without time points, fails} -body {
    set empty [file join [agtest::tmpdir wave] waveform.txt]
    set f [open $empty w]
    puts $f " time            v(kin)          v(kout)         "
    close $f
    list [check_run [waveform_file 5000 120] 1.0 1.0 0.7 100 120 100 120] \
        [check_run $empty 1.0 1.0 0.7 100 120 100 120]
} -match glob -result {{raised: *waveform.txt: v(kout) has no rise through 0.25 V} {raised: *waveform.txt: 0 time points}}

agtest::finish
