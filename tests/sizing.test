# Sizing study tests

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]

# Quote S as a Python string
proc pystr {s} {
    return "'[string map {\\ \\\\ ' \\'} $s]'"
}

# Run CODE in PYTHON_EXE after `import sizing as S`; return what it prints.
# A Python error fails the test with its traceback.
proc sizing_py {code} {
    set head "import sys\nsys.path.insert(0, [pystr [agtest::path studies sizing]])\nimport sizing as S\n"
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
for prefix, rise, fall in (("mk", RISE, FALL), ("qk", FINE_RISE, FINE_FALL)):
    res.update({f"{prefix}_tr": rise * 1e-9, f"{prefix}_tf": fall * 1e-9, f"{prefix}_sir": 5e-8,
                f"{prefix}_sif": 5e-8, f"{prefix}_sor": 5e-8, f"{prefix}_sof": 5e-8,
                f"{prefix}_v1": 0.0, f"{prefix}_v2": 0.5,
                f"{prefix}_e1": -ENERGY * 1e-15 / S.VDD, f"{prefix}_e2": -ENERGY * 1e-15 / S.VDD})
res.update(mk_c1=-CIN * 1e-15 * S.VDD, mk_c2=CIN * 1e-15 * S.VDD, mk_p1=0.0, mk_p2=0.5)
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
    lassign [agtest::run [agtest::python] [agtest::path studies sizing sizing.py] check \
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

# --- bench decks from char/deck.tcl -------------------------------------------------

puts "sizing: bench decks from char/deck.tcl bench"

# Run char/deck.tcl bench SPEC OUT: {exitcode message}
proc deck_run {spec out} {
    lassign [agtest::run [info nameofexecutable] [agtest::path char deck.tcl] bench $spec $out] code message
    list $code [string trimright [string map {"child process exited abnormally" ""} $message]]
}

# Copy the hand-written spec and its netlist into a new folder, replace
# FROM with TO in the spec (each pair once, FROM must be there), and render
# it with the deck writer's command line: {exitcode message deck-text}
proc bench_case {args} {
    set dir [agtest::tmpdir bench]
    file copy [agtest::path tests cases sizing_bench_cells.sp] $dir
    set f [open [agtest::path tests cases sizing_bench.spec] r]
    set text [read $f]
    close $f
    foreach {from to} $args {
        if {[string first $from $text] < 0} { error "no '$from' in the spec" }
        set text [string map [list $from $to] $text]
    }
    set spec [file join $dir bench.spec]
    set f [open $spec w]
    puts -nonewline $f $text
    close $f
    set out [file join $dir deck.sp]
    lassign [deck_run $spec $out] code message
    set deck ""
    if {[file exists $out]} {
        set f [open $out r]
        set deck [read $f]
        close $f
    }
    list $code $message $deck
}

# The deck's text, which must render
proc bench_deck {args} {
    lassign [bench_case {*}$args] code message deck
    if {$code != 0} { error "char/deck.tcl bench exited $code: $message" }
    return $deck
}

# The first time at which the PWL of source NAME in DECK passes LEVEL going
# UP (1) or down (0), by linear interpolation
proc pwl_time {deck name level up} {
    if {![regexp -line "^V$name \\S+ 0 PWL\\((.*)\\)\$" $deck -> points]} { error "no source V$name" }
    foreach {t1 v1} [lrange $points 2 end] {t0 v0} [lrange $points 0 end-2] {
        if {$t1 eq ""} { break }
        if {$up ? ($v0 < $level && $v1 >= $level) : ($v0 > $level && $v1 <= $level)} {
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    error "V$name never passes $level"
}

# Just the lines of DECK that start with PREFIX
proc deck_lines {deck prefix} {
    lmap line [split $deck \n] { if {[string match $prefix* $line]} { set line } else { continue } }
}

test sizing-6.1 {the chain's source edges take 12 ns from 20% to 80% of 0.5 V, the rise from 40 ns and the fall from 840 ns} -body {
    set deck [bench_deck]
    set rise [expr {[pwl_time $deck ksrc 0.4 1] - [pwl_time $deck ksrc 0.1 1]}]
    set fall [expr {[pwl_time $deck ksrc 0.1 0] - [pwl_time $deck ksrc 0.4 0]}]
    set first [lindex [regexp -inline -line {^Vksrc ksrc 0 PWL\((.*)\)$} $deck] 1]
    list [format %.4f [expr {$rise * 1e9}]] [format %.4f [expr {$fall * 1e9}]] \
        [lrange $first 0 3] [expr {[pwl_time $deck ksrc 0.25 1] < [pwl_time $deck ksrc 0.25 0]}]
} -result {12.0000 12.0000 {0 0 4e-08 0} 1}

test sizing-6.2 {the chain's measures: 50% delays, 20%-80% transitions, the ends of the half periods and the energy, each led by its run's label} -body {
    deck_lines [bench_deck] "meas tran mk_"
} -result {{meas tran mk_tr TRIG v(kin) VAL=0.25 FALL=1 TARG v(kout) VAL=0.25 RISE=1} {meas tran mk_tf TRIG v(kin) VAL=0.25 RISE=1 TARG v(kout) VAL=0.25 FALL=1} {meas tran mk_sir TRIG v(kin) VAL=0.1 RISE=1 TARG v(kin) VAL=0.4 RISE=1} {meas tran mk_sif TRIG v(kin) VAL=0.4 FALL=1 TARG v(kin) VAL=0.1 FALL=1} {meas tran mk_sor TRIG v(kout) VAL=0.1 RISE=1 TARG v(kout) VAL=0.4 RISE=1} {meas tran mk_sof TRIG v(kout) VAL=0.4 FALL=1 TARG v(kout) VAL=0.1 FALL=1} {meas tran mk_v1 FIND v(kout) AT=8.32e-07} {meas tran mk_v2 FIND v(kout) AT=1.632e-06} {meas tran mk_e1 INTEG i(vkvp) FROM=4e-08 TO=8.4e-07} {meas tran mk_e2 INTEG i(vkvp) FROM=8.4e-07 TO=1.64e-06} {meas tran mk_c1 INTEG i(vkpin) FROM=4e-08 TO=8.4e-07} {meas tran mk_c2 INTEG i(vkpin) FROM=8.4e-07 TO=1.64e-06} {meas tran mk_p1 FIND v(kpout) AT=8.32e-07} {meas tran mk_p2 FIND v(kpout) AT=1.632e-06}}

test sizing-6.3 {a positive arc's delays start from the input edge of the output's own direction} -body {
    lrange [deck_lines [bench_deck "sense negative_unate" "sense positive_unate"] "meas tran qk_"] 0 1
} -result {{meas tran qk_tr TRIG v(kin) VAL=0.25 RISE=1 TARG v(kout) VAL=0.25 RISE=1} {meas tran qk_tf TRIG v(kin) VAL=0.25 FALL=1 TARG v(kout) VAL=0.25 FALL=1}}

test sizing-6.4 {the chain: shaping copies, the DUT on its own VPWR source, fan-out copies, wire on the three driven nets} -body {
    set deck [bench_deck]
    list [deck_lines $deck "Xk"] [deck_lines $deck "Ck"] [deck_lines $deck "Vkvp"]
} -result {{{Xkpre ksrc vgnd vnb vpb vpwr kpre test_inv} {Xkdrv kpre vgnd vnb vpb vpwr kin test_inv} {Xkdut kin vgnd vnb vpb kvp kout test_inv} {Xkdm0 kin vgnd vnb vpb vpwr kdm0 test_inv} {Xkdm1 kin vgnd vnb vpb vpwr kdm1 test_inv} {Xkdm2 kin vgnd vnb vpb vpwr kdm2 test_inv} {Xkld0 kout vgnd vnb vpb vpwr kld0 test_inv} {Xkld1 kout vgnd vnb vpb vpwr kld1 test_inv} {Xkld2 kout vgnd vnb vpb vpwr kld2 test_inv} {Xkld3 kout vgnd vnb vpb vpwr kld3 test_inv} {Xkprobe kpin vgnd vnb vpb vpwr kpout test_inv} {Xkpl0 kpout vgnd vnb vpb vpwr kpl0 test_inv} {Xkpl1 kpout vgnd vnb vpb vpwr kpl1 test_inv} {Xkpl2 kpout vgnd vnb vpb vpwr kpl2 test_inv} {Xkpl3 kpout vgnd vnb vpb vpwr kpl3 test_inv} {Xkaprobe kapin vgnd vnb vpb vpwr kapout test_inv} {Xkapl0 kapout vgnd vnb vpb vpwr kapl0 test_inv} {Xkapl1 kapout vgnd vnb vpb vpwr kapl1 test_inv} {Xkapl2 kapout vgnd vnb vpb vpwr kapl2 test_inv} {Xkapl3 kapout vgnd vnb vpb vpwr kapl3 test_inv}} {{Ckpre kpre 0 1e-15} {Ckin kin 0 1e-15} {Ckout kout 0 1e-15} {Ckpout kpout 0 1e-15} {Ckapout kapout 0 1e-15}} {{Vkvp kvp 0 0.5}}}

test sizing-6.5 {the head is the characteriser's, with KLU as its one added option} -body {
    set deck [bench_deck]
    set lines [split $deck \n]
    list [lrange $lines 0 0] [lindex $lines 2] [lindex $lines 4] [lrange $lines 5 9] \
        [string match {.include "*/sizing_bench_cells.sp"} [lindex $lines 3]] \
        [llength [deck_lines [bench_deck "solver name klu\n" ""] ".option klu"]]
} -result {{{* sizing.test bench}} {.temp 25} {.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17 gmin=1e-15} {{vvgnd vgnd 0 0} {vvnb vnb 0 0} {vvpb vpb 0 0.5} {vvpwr vpwr 0 0.5} {.option klu}} 1 0}

test sizing-6.6 {each run: its transient, then its measures; the waveform written after run m; the control lines last} -body {
    set deck [bench_deck]
    lmap line [split $deck \n] {
        if {[regexp {^(tran|wrdata|echo|set wr|rusage|quit)} $line]} { set line } else { continue }
    }
} -result {{tran 1e-09 1.64e-06 0 1e-09} {set wr_singlescale} {set wr_vecnames} {wrdata waveform.txt v(kin) v(kout)} {tran 2.5e-10 1.64e-06 0 2.5e-10} {echo "done"} {rusage all} quit}

# Sources of the path probe: edges placed by their 50% points
test sizing-6.7 {a source's edges cross 50% at the times given and take their slew from 20% to 80%, from either level} -body {
    set out {}
    foreach level {0 1} {
        set deck [bench_deck "control line" "source name s node snode level $level slew 1e-08 at {1e-07 5e-07}\ncontrol line"]
        set up [expr {!$level}]
        lappend out [format %.4f [expr {[pwl_time $deck s 0.25 $up] * 1e9}]] \
            [format %.4f [expr {([pwl_time $deck s 0.4 $up] - [pwl_time $deck s 0.1 $up]) * ($up ? 1e9 : -1e9)}]] \
            [format %.4f [expr {[pwl_time $deck s 0.25 $level] * 1e9}]]
    }
    set out
} -result {100.0000 10.0000 500.0000 100.0000 10.0000 500.0000}

# Render the spec with one line changed; {exitcode message}
proc bench_fails {args} { lrange [bench_case {*}$args] 0 1 }

test sizing-6.8 {a missing spec fails, and so does a missing netlist} -body {
    set dir [agtest::tmpdir bench]
    list [deck_run [file join $dir none.spec] [file join $dir deck.sp]] \
        [bench_fails "path sizing_bench_cells.sp" "path none.sp"]
} -match glob -result {{1 {deck: no bench spec */none.spec}} {1 {deck: */bench.spec:6: netlist path '*/none.sp' is not a file}}}

test sizing-6.9 {garbled lines fail with their line number: a broken list, a keyword, unpaired fields, a field, a number, a repeat} -body {
    list [string match "deck: */bench.spec:10: '*' is not a Tcl list" \
              [lindex [bench_fails "static {}\npin" "static \{\npin"] 1]] \
        [bench_fails "control line" "contrl line"] \
        [bench_fails "fanout 4 slew 1.2e-08" "fanout 4 1.2e-08"] \
        [bench_fails "wire 1e-15 energy" "wires 1e-15 energy"] \
        [bench_fails "slew 1.2e-08" "slew 1.2x-08"] \
        [bench_fails "slew 1.2e-08" "slew nan"] \
        [bench_fails "slew 1.2e-08" "slew -1.2e-08"] \
        [bench_fails "fanout 4 slew 1.2e-08" "fanout 4.0 slew 1.2e-08"] \
        [bench_fails "energy 1" "energy 1 energy 0"] \
        [bench_fails "solver name klu" "solver name sparse"]
} -match glob -result {1 {1 {deck: */bench.spec:15: unknown keyword 'contrl'}} {1 {deck: */bench.spec:10: chain's fields do not pair as name and value}} {1 {deck: */bench.spec:10: chain has no field 'wires'}} {1 {deck: */bench.spec:10: chain slew '1.2x-08' is not a positive number}} {1 {deck: */bench.spec:10: chain slew 'nan' is not a positive number}} {1 {deck: */bench.spec:10: chain slew '-1.2e-08' is not a positive number}} {1 {deck: */bench.spec:10: chain fanout '4.0' is not a count}} {1 {deck: */bench.spec:10: chain gives energy twice}} {1 {deck: */bench.spec:7: solver name 'sparse' is not a solver (klu)}}}

test sizing-6.10 {a missing field, a missing or second once-only line, and no run fail} -body {
    list [bench_fails " static {}\npin" "\npin"] \
        [bench_fails "vdd volts 0.5\n" ""] \
        [bench_fails "vdd volts 0.5\n" "vdd volts 0.5\nvdd volts 0.5\n"] \
        [bench_fails "run label m" "# run label m" "run label q" "# run label q"]
} -match glob -result {{1 {deck: */bench.spec:10: chain has no static}} {1 {deck: */bench.spec has no vdd line}} {1 {deck: */bench.spec:6: a second vdd line}} {1 {deck: */bench.spec has no run line}}}

test sizing-6.11 {a vdd other than the corner's fails, and so does a corner the limits do not hold} -body {
    list [bench_fails "volts 0.5" "volts 0.45"] [bench_fails "ss_025C_0v50" "ff_025C_0v50"]
} -match glob -result {{1 {deck: the spec's vdd 0.45 is not ss_025C_0v50's 0.5}} {1 {deck: no corner ff_025C_0v50 in */signoff/ag.limits.toml}}}

test sizing-6.12 {a chain of an unknown DUT, a port left without a net, a static pin the DUT lacks fail} -body {
    list [bench_fails "chain key k dut d" "chain key k dut e"] \
        [bench_fails "ports {A VGND VNB VPB VPWR Y}" "ports {A B VGND VNB VPB VPWR Y}"] \
        [bench_fails "energy 1 static {}" "energy 1 static {B 1}"]
} -result {{1 {deck: chain k names no dut e}} {1 {deck: kpre: port B of test_inv takes no net}} {1 {deck: kpre: test_inv has no port B}}}

test sizing-6.13 {two parts that name one node fail} -body {
    list [bench_fails "chain key k " "chain key kp "] [bench_fails "ac key ka" "ac key k"]
} -result {{1 {deck: pin k and chain kp both name node kpin}} {1 {deck: ac k and pin k both name node kpin}}}

# The 12 ns edge lasts 2.438 x 12 ns = 29.256 ns (char/waveform.txt)
test sizing-6.14 {an edge just inside the half period renders, one just past it fails} -body {
    list [lindex [bench_case "half 8e-07" "half 2.926e-08" "stop 1.64e-06 write" "stop 1e-07 write" "stop 1.64e-06\n" "stop 1e-07\n" "slew 2.5e-08" "slew 1e-08"] 0] \
        [bench_fails "half 8e-07" "half 2.925e-08" "stop 1.64e-06 write" "stop 1e-07 write" "stop 1.64e-06\n" "stop 1e-07\n" "slew 2.5e-08" "slew 1e-08"]
} -result {0 {1 {deck: chain k: an edge of 1.2e-08 s 20%-80% lasts 2.9256e-08 s, not within the half period 2.925e-08 s}}}

test sizing-6.15 {a run that stops at the window's end renders, one that stops just before fails} -body {
    list [lindex [bench_case "stop 1.64e-06\n" "stop 1.64e-06\n"] 0] \
        [bench_fails "stop 1.64e-06\n" "stop 1.6399e-06\n"]
} -result {0 {1 {deck: run 'q' stops at 1.6399e-06 s, before the window ends at 1.64e-06 s}}}

test sizing-6.16 {a source edge that starts before the one ahead of it ends fails; one just after renders} -body {
    # Edges of 10 ns last 24.38 ns and reach 50% 10.58 ns after their start
    set ok [bench_case "control line" "source name s node snode level 0 slew 1e-08 at {1e-07 1.24381e-07}\ncontrol line"]
    list [lindex $ok 0] \
        [bench_fails "control line" "source name s node snode level 0 slew 1e-08 at {1e-07 1.2437e-07}\ncontrol line"]
} -result {0 {1 {deck: source s: the edge at 1.2437e-07 s starts at 1.1379e-07 s, before 1.138e-07 s}}}

test sizing-6.17 {sizing.py renders a bench through char/deck.tcl, and a deck writer's refusal fails the study} -body {
    set dir [agtest::tmpdir render]
    sizing_py "
import os
t = S.timing(800e-9, 0.9e-9)
dut = S.schematic_dut(S.topology('inv'), dict(ln=0.35, nn=1, wp=0.55, np=4), {}, 'd')
text = S.render([pystr $dir/good], S.deck('render test', 'ss', \[('d', dut)\], t, True))
print(len(\[l for l in text.splitlines() if l.startswith('meas tran da0f4_')\]),
      len(\[l for l in text.splitlines() if l.startswith('meas tran da0f2_')\]))
bench = S.deck('render test', 'ss', \[('d', dut)\], S.timing(10e-9, 0.9e-9), True)
try:
    S.render([pystr $dir/bad], bench)
except S.StudyError as e:
    print('raised:', str(e).split(': ', 1)\[1\])
try:
    S.tcl_word('a\{b')
except S.StudyError as e:
    print('raised:', e)"
} -match glob -result {14 10
raised: deck: chain da0f4: an edge of 1.2e-08 s 20%-80% lasts 2.9256e-08 s, not within the half period 1e-08 s
raised: cannot write 'a?b' into a bench spec}

test sizing-6.18 {without tclsh on PATH the study stops before any run} -body {
    set bin [agtest::tmpdir bin]
    file link -symbolic [file join $bin ngspice] [agtest::need_tool ngspice]
    set saved $::env(PATH)
    set ::env(PATH) $bin
    try {
        agtest::run [agtest::python] [agtest::path studies sizing sizing.py] check --corner tt \
            --build [agtest::tmpdir notcl]
    } finally {
        set ::env(PATH) $saved
    }
} -match glob -result {1 {sizing.py: tclsh not found*}}

agtest::finish
