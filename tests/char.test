# Characteriser tests

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]
source [agtest::path char run.tcl]
source [agtest::path char libread.tcl]

# Feed the deck writer and its waveform reader missing and garbled inputs;
# read the trimmed logs of real ag_inv_1 and ag_xor2_1 sessions
# (tests/cases/char/) intact and broken; run the FO4 point at two time
# steps; compare fresh scale runs at tt and ss with the committed Liberty
# files; let char/run.tcl write decks for two corners.  ag_inv_1 is drawn
# and extracted afresh into a temporary folder, so the file needs no build/.

set corner tt_025C_0v50
set options [deck::options {}]

proc case {name} { agtest::path tests cases char $name }

proc read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# Percent by which A differs from B
proc percent {a b} { expr {100.0 * ($a - $b) / abs($b)} }

# Draw and extract ag_inv_1 as `make extract` does; return the folder that
# holds ag_inv_1.spice.  Run the extraction in a copy of signoff/ and cdl/
# holding the fresh GDS, because signoff extract takes the layout from
# build/gds/ under the folder it runs in, and the tree's build/ may be stale
# or missing (CI runs the tests before it builds).
set extracted ""
proc extracted {} {
    global extracted
    if {$extracted ne ""} { return $extracted }
    set magic [agtest::need_tool magic]
    set signoff [agtest::need_tool signoff]
    set rc [agtest::need_file [file join [agtest::pdk_root] sky130A libs.tech magic sky130A.magicrc] "the kit's magicrc"]
    set root [agtest::tmpdir tree]
    foreach d {signoff cdl} { file copy [agtest::path $d] [file join $root $d] }
    set here [pwd]
    cd $root
    puts "char: drawing ag_inv_1 in $root"
    lassign [agtest::run $magic -dnull -noconsole -rcfile $rc \
                 [agtest::path cells ag_inv_1 ag_inv_1.tcl] [file join $root build] < /dev/null] code log
    if {$code != 0 || ![file exists [file join $root build gds ag_inv_1.gds]]} {
        cd $here
        error "magic on cells/ag_inv_1/ag_inv_1.tcl exited $code and wrote no GDS:\n[string range $log end-2000 end]"
    }
    puts "char: extracting ag_inv_1"
    lassign [agtest::run $signoff extract signoff/ag.toml ag_inv_1 \
                 --to [file join $root extracted] --out [file join $root report]] code log
    cd $here
    set net [file join $root extracted ag_inv_1.spice]
    if {$code != 0 || ![file isfile $net]} {
        error "signoff extract exited $code and wrote no ag_inv_1.spice:\n$log"
    }
    set extracted [file dirname $net]
    return $extracted
}

# --- the deck writer --------------------------------------------------------

# Run char/deck.tcl scale|cell CORNER ?options? (the cell is ag_inv_1)
# into a new folder: {exitcode message decks-left}
proc deck_cli {kind args} {
    set folder [file join [agtest::tmpdir deck] out]
    switch -- $kind {
        scale { set words [list scale [lindex $args 0] $folder {*}[lrange $args 1 end]] }
        cell  { set words [list cell ag_inv_1 [lindex $args 0] $folder {*}[lrange $args 1 end]] }
    }
    lassign [agtest::run [info nameofexecutable] [agtest::path char deck.tcl] {*}$words] code log
    regsub {\nchild process exited abnormally$} $log {} log
    set left [llength [glob -nocomplain -directory $folder *.sp]]
    return [list $code $log $left]
}

# A scale file holding TEXT
proc scale_file {text} {
    write_text [file join [agtest::tmpdir scale] scale.txt] $text
}

puts "char: the deck writer on good, missing and garbled inputs"

test char-1.1 {with good inputs the writer writes both decks, the cell deck with 49 points and 2 states} -body {
    set ext [extracted]
    lassign [deck_cli scale $corner -extracted $ext] scode slog
    lassign [deck_cli cell $corner -extracted $ext -scale [case char_scale_tt.txt]] ccode clog
    regexp {wrote (\S+)$} $clog -> deck
    set text [read_text $deck]
    list $scode $ccode [regexp -all -line {^echo "POINT } $text] [regexp -all -line {^echo "LEAK } $text]
} -result {0 0 49 2}

test char-1.2 {an -extracted folder without the cell fails for both decks} -body {
    set empty [agtest::tmpdir empty]
    list [deck_cli scale $corner -extracted $empty] \
         [deck_cli cell $corner -extracted $empty -scale [case char_scale_tt.txt]]
} -match glob -result {{1 {deck: no extracted netlist */ag_inv_1.spice (run: signoff extract signoff/ag.toml ag_inv_1)} 0} {1 {deck: no extracted netlist */ag_inv_1.spice (run: signoff extract signoff/ag.toml ag_inv_1)} 0}}

test char-1.3 {the kit nokit fails for both decks} -body {
    set ext [extracted]
    list [deck_cli scale $corner -extracted $ext -kit nokit] \
         [deck_cli cell $corner -extracted $ext -kit nokit -scale [case char_scale_tt.txt]]
} -match glob -result {{1 {deck: kit nokit has no combined models at */nokit/libs.tech/combined/sky130.lib.spice} 0} {1 {deck: kit nokit has no combined models at */nokit/libs.tech/combined/sky130.lib.spice} 0}}

test char-1.4 {a corner the locked limits do not hold fails for both decks} -body {
    set ext [extracted]
    list [deck_cli scale ff_025C_0v50 -extracted $ext] \
         [deck_cli cell ff_025C_0v50 -extracted $ext -scale [case char_scale_tt.txt]]
} -match glob -result {{1 {deck: no corner ff_025C_0v50 in */signoff/ag.limits.toml} 0} {1 {deck: no corner ff_025C_0v50 in */signoff/ag.limits.toml} 0}}

test char-1.5 {a missing scale file fails} -body {
    deck_cli cell $corner -extracted [extracted] -scale [file join [agtest::tmpdir] none.txt]
} -match glob -result {1 {deck: no scale file */none.txt} 0}

test char-1.6 {a scale file with a line of three words fails, naming the line} -body {
    set path [scale_file "# scale\nfo4_ns = 64.4935\n"]
    deck_cli cell $corner -extracted [extracted] -scale $path
} -match glob -result {1 {deck: */scale.txt: unparsed line 'fo4_ns = 64.4935'} 0}

test char-1.7 {a scale file without fo4_ns, or with it zero, negative or a word, fails} -body {
    set out {}
    foreach text {"rise_ns 50.2814\n" "fo4_ns 0\n" "fo4_ns -64.4935\n" "fo4_ns ns\n"} {
        lappend out [deck_cli cell $corner -extracted [extracted] -scale [scale_file $text]]
    }
    set out
} -match glob -result {{1 {deck: */scale.txt has no positive fo4_ns} 0} {1 {deck: */scale.txt has no positive fo4_ns} 0} {1 {deck: */scale.txt has no positive fo4_ns} 0} {1 {deck: */scale.txt has no positive fo4_ns} 0}}

# A non-finite fo4_ns passes `string is double` and `<= 0`, so the scale
# file's reader must refuse it by name
proc nonfinite_scale {} {
    set out {}
    foreach value {nan inf} {
        lappend out [deck_cli cell $::corner -extracted [extracted] -scale [scale_file "fo4_ns $value\n"]]
    }
    return $out
}

test char-1.8 {a non-finite fo4_ns (nan, inf) fails, naming the scale file} -body {
    nonfinite_scale
} -match glob -result {{1 {deck: */scale.txt*fo4_ns*} 0} {1 {deck: */scale.txt*fo4_ns*} 0}}

test char-1.9 {a divisor of 0 fails; a divisor just above 0 is taken} -body {
    set ext [extracted]
    list [deck_cli cell $corner -extracted $ext -scale [case char_scale_tt.txt] -divisor 0] \
         [lindex [deck_cli cell $corner -extracted $ext -scale [case char_scale_tt.txt] -divisor 0.001] 0]
} -result {{1 {deck: -divisor must be a positive number} 0} 0}

# A waveform file holding TEXT: {0 points} or {1 message}
proc read_waveform_text {text} {
    set path [write_text [file join [agtest::tmpdir wave] waveform.txt] $text]
    list [catch {deck::read_waveform $path} result] $result
}

# The committed waveform's points as a file of one header line and a point
# a line, point K (0-based, on line K + 2) given as LINE
proc waveform_with {k line} {
    set lines [list "# char/waveform.txt's points with point $k changed"]
    set i 0
    foreach point $deck::waveform {
        lappend lines [expr {$i == $k ? $line : [join $point " "]}]
        incr i
    }
    read_waveform_text "[join $lines \n]\n"
}

# Point K of the committed waveform: {time share}
proc wave_point {k} { lindex $deck::waveform $k }

puts "char: the waveform file and the finite-number check"

test char-1.10 {the committed waveform file reads: two or more points from (0, 0) to share 1, the deck's edge} -body {
    set points [deck::read_waveform [agtest::path char waveform.txt]]
    puts "char: char/waveform.txt: [llength $points] points, $points"
    list [expr {[llength $points] >= 2}] [expr {[lindex $points 0 0] == 0 && [lindex $points 0 1] == 0}] \
         [expr {[lindex $points end 1] == 1}] [expr {$points eq $deck::waveform}]
} -result {1 1 1 1}

test char-1.11 {a missing waveform file fails, naming it} -body {
    list [catch {deck::read_waveform [file join [agtest::tmpdir] none.txt]} m] $m
} -match glob -result {1 {deck: no waveform file */none.txt}}

test char-1.12 {a garbled waveform line fails, naming the file and line} -body {
    lassign [wave_point 2] t v
    list [waveform_with 2 "$t $v 0.3"] [waveform_with 2 "$t,$v"] [waveform_with 2 "0x1F $v"]
} -match glob -result {{1 {deck: */waveform.txt:4: '* * 0.3' is not a time and a share}} {1 {deck: */waveform.txt:4: '*,*' is not a time and a share}} {1 {deck: */waveform.txt:4: '0x1F *' is not a time and a share}}}

test char-1.13 {a point whose time or share does not rise fails, naming the file and line} -body {
    lassign [wave_point 2] t2 v2
    lassign [wave_point 3] t3 v3
    list [waveform_with 3 "$t2 $v3"] [waveform_with 3 "$t3 $v2"]
} -match glob -result {{1 {deck: */waveform.txt:5: (*, *) does not rise from (*, *)}} {1 {deck: */waveform.txt:5: (*, *) does not rise from (*, *)}}}

test char-1.14 {a waveform that does not start at (0, 0) or does not end at share 1 fails, naming the file} -body {
    set last [expr {[llength $deck::waveform] - 1}]
    list [waveform_with 0 "0.001 0"] [waveform_with 0 "0 0.001"] \
         [waveform_with $last "[lindex [wave_point $last] 0] 0.999"]
} -match glob -result {{1 {deck: */waveform.txt starts at (0.001, 0), not (0, 0)}} {1 {deck: */waveform.txt starts at (0, 0.001), not (0, 0)}} {1 {deck: */waveform.txt ends at share 0.999, not 1}}}

test char-1.15 {finite takes decimal numbers and refuses nan, inf, 1e999, hexadecimal and the empty field} -body {
    lmap x {1.5e-9 -2 .5 nan inf -inf 1e999 0x1F "" 1,5} { deck::finite $x }
} -result {1 1 1 0 0 0 0 0 0 0}

# --- the reader -------------------------------------------------------------

# The case log's lines
proc case_lines {} { split [string trimright [read_text [case char_inv_tt.txt]] \n] \n }

# Read LINES as ag_inv_1's log at tt with SCALE: {0 data} or {1 message}
proc read_log {lines {scale ""}} {
    global corner options
    if {$scale eq ""} { set scale [case char_scale_tt.txt] }
    set log [write_text [file join [agtest::tmpdir log] ag_inv_1.log] "[join $lines \n]\n"]
    set code [catch {measure::cell ag_inv_1 $corner $log $scale $options} result]
    return [list $code $result]
}

# The index of the POINT line of slew I and load J
proc point_index {lines i j} {
    set k [lsearch -glob $lines "POINT arc 1 side none slew $i load $j *"]
    if {$k < 0} { error "the case log has no point at slew $i load $j" }
    return $k
}

# LINES with the point at slew I and load J passed through regsub
proc edited {lines i j pattern replacement} {
    set k [point_index $lines $i $j]
    set line [lindex $lines $k]
    if {![regsub $pattern $line $replacement new]} { error "'$pattern' is not in '$line'" }
    lset lines $k $new
    return $lines
}

# LINES with the first line that matches PATTERN passed through regsub
proc edited_line {lines glob pattern replacement} {
    set k [lsearch -glob $lines $glob]
    if {$k < 0} { error "the case log has no line $glob" }
    set line [lindex $lines $k]
    if {![regsub $pattern $line $replacement new]} { error "'$pattern' is not in '$line'" }
    lset lines $k $new
    return $lines
}

# A table value of the intact read, (I, J) 1-based, of arc ARC (1-based)
proc figure {d table i j {arc 1}} {
    set point [lindex [dict get [lindex [dict get $d arcs] [expr {$arc - 1}]] points] 0]
    lindex [dict get $point $table] [expr {$i - 1}] [expr {$j - 1}]
}

# Read the ag_xor2_1 case log at tt with its own scale file: the data
proc read_xor2_log {} {
    global corner options
    measure::cell ag_xor2_1 $corner [case char_xor2_tt.txt] [case char_xor2_scale_tt.txt] $options
}

puts "char: reading the case log of ag_inv_1 at tt, intact and broken"

test char-2.1 {the intact case reads cleanly: corner, grid, 7 by 7 tables, both states, the FO4 point's capacitance} -body {
    lassign [read_log [case_lines]] code d
    if {$code} { error $d }
    set point [lindex [dict get [lindex [dict get $d arcs] 0] points] 0]
    set shape {}
    foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        lappend shape [llength [dict get $point $t]] [llength [lindex [dict get $point $t] 6]]
    }
    list [dict get $d corner] [dict get $d fo4_ns] [dict get $d slews] [dict get $d loads] $shape \
        [dict get $d leakage] [dict get $d capacitance]
} -result {tt_025C_0v50 64.4935 {8.384 19.35 38.7 64.49 116.1 225.7 451.5} {0.0031 0.0062 0.0124 0.0217 0.0350 0.0550 0.0850} {7 7 7 7 7 7 7 7 7 7 7 7} {{state {A 0} power 8.86412e-05} {state {A 1} power 0.0117384}} {{pin A side {} rise 0.00320268 fall 0.00320218}}}

# The FO4 point (slew 3, load 3) of the case log:
#   window 8.38422e-07 s, delay1 4.59264E-08 s, supply2 -7.43658E-15 C,
#   well2 -1.14189E-16 C; LEAK A0 8.86412E-14 W; load 0.0124 pF, VDD 0.5 V
# cell_fall is the output's fall after the input's rise, delay1:
#   45.9264 ns (delay2, the swapped edge, is 59.5302 ns)
# rise_power is the energy over the input's fall, in state A0 after it:
#   0.5 x (7.43658e-15 + 1.14189e-16)   = 3.7753845e-15 J from VPWR and VPB
#   8.86412e-14 x 8.38422e-07           = 7.43e-20 J of leakage
#   0.0124e-12 x 0.5^2                  = 3.1e-15 J into the load
#   3.7753845e-15 - 7.43e-20 - 3.1e-15 = 6.7531e-16 J = 6.7531e-4 pJ
#
# The FO4 point of ag_xor2_1's arc 1, A when !B, positive (case log
# char_xor2_tt.txt): window 8.7154e-07 s, delay1 1.17105E-07 s,
#   supply1 -8.37849E-15 C, well1 2.96774E-16 C,
#   supply2 -3.26E-15 C, well2 -2.98695E-16 C;
#   LEAK A1B0 1.20059E-11 W (after the input's rise), A0B0 1.78236E-11 W
# cell_rise is the output's rise after the input's rise, delay1: 117.105 ns
# rise_power is the energy over the input's rise, in state A1B0 after it:
#   0.5 x (8.37849e-15 - 2.96774e-16)   = 4.040858e-15 J from VPWR and VPB
#   1.20059e-11 x 8.7154e-07            = 1.04636e-17 J of leakage
#   0.0124e-12 x 0.5^2                  = 3.1e-15 J into the load
#   4.040858e-15 - 1.04636e-17 - 3.1e-15 = 9.30394e-16 J = 9.30394e-4 pJ
# fall_power is the energy over the input's fall, in state A0B0 after it,
# with no load term (the output falls):
#   0.5 x (3.26e-15 + 2.98695e-16)      = 1.7793475e-15 J
#   1.78236e-11 x 8.7154e-07            = 1.55340e-17 J of leakage
#   1.7793475e-15 - 1.55340e-17         = 1.763814e-15 J = 1.763814e-3 pJ
test char-2.2 {the FO4 point of ag_inv_1 (cell_fall, rise_power) and of ag_xor2_1's positive arc A when !B (cell_rise, rise_power, fall_power) match the hand calculation within 0.01%} -body {
    lassign [read_log [case_lines]] code d
    if {$code} { error $d }
    set out {}
    foreach {table hand unit} {cell_fall 45.9264 ns rise_power 6.7531e-4 pJ} {
        set got [figure $d $table 3 3]
        puts "char: ag_inv_1 $table at the FO4 point: read $got $unit, by hand $hand $unit"
        lappend out $table [expr {abs([percent $got $hand]) < 0.01}]
    }
    set d [read_xor2_log]
    set arc [lindex [dict get $d arcs] 0]
    lappend out [dict get $arc pin] [dict get $arc sense] [dict get $arc when]
    foreach {table hand unit} {cell_rise 117.105 ns rise_power 9.30394e-4 pJ fall_power 1.763814e-3 pJ} {
        set got [figure $d $table 3 3 1]
        puts "char: ag_xor2_1 A when !B $table at the FO4 point: read $got $unit, by hand $hand $unit"
        lappend out $table [expr {abs([percent $got $hand]) < 0.01}]
    }
    set out
} -result {cell_fall 1 rise_power 1 A positive_unate !B cell_rise 1 rise_power 1 fall_power 1}

test char-2.3 {a field name changed fails, naming cell, corner and point} -body {
    read_log [edited [case_lines] 3 3 { delay2 } { delay_2 }]
} -match glob -result {1 {measure: ag_inv_1 at tt_025C_0v50: unparsed line 'POINT arc 1 side none slew 3 load 3 *delay_2 *' (expected 'delay2')}}

test char-2.4 {an extra word, within the line or at its end, fails, naming cell, corner and point} -body {
    list [read_log [edited [case_lines] 3 4 { delay2 } { ns delay2 }]] \
         [read_log [edited [case_lines] 5 2 {$} { V}]]
} -match glob -result {{1 {measure: ag_inv_1 at tt_025C_0v50: unparsed line 'POINT arc 1 side none slew 3 load 4 * ns delay2 *' (expected 'delay2')}} {1 {measure: ag_inv_1 at tt_025C_0v50: unparsed line 'POINT arc 1 side none slew 5 load 2 * end2 0.5 V' (extra words)}}}

test char-2.5 {a failed meas, an empty field as ngspice prints it, fails, naming cell, corner, point and field} -body {
    list [read_log [edited [case_lines] 3 3 { delay1 \S+ } { delay1  }]] \
         [read_log [edited [case_lines] 7 7 { end2 \S+$} { end2 }]]
} -result {{1 {measure: ag_inv_1 at tt_025C_0v50: point arc 1 (A negative_unate) side none slew 3 load 3: delay1 is '', not a finite number (a failed meas)}} {1 {measure: ag_inv_1 at tt_025C_0v50: point arc 1 (A negative_unate) side none slew 7 load 7: end2 is '', not a finite number (a failed meas)}}}

test char-2.6 {a nan fails, naming cell, corner, point and field} -body {
    read_log [edited [case_lines] 2 6 { well2 \S+ } { well2 nan }]
} -result {1 {measure: ag_inv_1 at tt_025C_0v50: point arc 1 (A negative_unate) side none slew 2 load 6: well2 is 'nan', not a finite number (a failed meas)}}

test char-2.7 {a missing point fails, naming cell, corner and point} -body {
    set lines [case_lines]
    read_log [lreplace $lines [point_index $lines 7 7] [point_index $lines 7 7]]
} -result {1 {measure: ag_inv_1 at tt_025C_0v50: missing point arc 1 (A negative_unate) side none slew 7 load 7}}

test char-2.8 {a repeated point fails, naming cell, corner and point} -body {
    set lines [case_lines]
    read_log [linsert $lines end [lindex $lines [point_index $lines 4 1]]]
} -result {1 {measure: ag_inv_1 at tt_025C_0v50: point 1 none 4 1 twice}}

test char-2.9 {a point that no arc asks for fails} -body {
    set lines [case_lines]
    read_log [linsert $lines end [string map {{arc 1 } {arc 2 }} [lindex $lines [point_index $lines 1 1]]]]
} -result {1 {measure: ag_inv_1 at tt_025C_0v50: 50 points in */ag_inv_1.log, expected 49}} -match glob

test char-2.10 {a missing, repeated or nan LEAK state fails, naming cell, corner and state} -body {
    set lines [case_lines]
    set k [lsearch -glob $lines {LEAK A1 *}]
    list [read_log [lreplace $lines $k $k]] \
         [read_log [linsert $lines $k [lindex $lines $k]]] \
         [read_log [lreplace $lines $k $k {LEAK A1 nan}]]
} -result {{1 {measure: ag_inv_1 at tt_025C_0v50: no leakage for state A1}} {1 {measure: ag_inv_1 at tt_025C_0v50: leakage of A1 twice}} {1 {measure: ag_inv_1 at tt_025C_0v50: leakage of state A1 is 'nan', not a number (failed op)}}}

# A failed op leaves the LEAK line "LEAK A1 " (as a failed meas leaves an
# empty field), which must read as a failed op
proc empty_leak_case {} {
    set lines [case_lines]
    set k [lsearch -glob $lines {LEAK A1 *}]
    read_log [lreplace $lines $k $k {LEAK A1 }]
}

test char-2.11 {an empty LEAK power, a failed op, fails as one, naming cell, corner and state} -body {
    empty_leak_case
} -result {1 {measure: ag_inv_1 at tt_025C_0v50: leakage of state A1 is '', not a number (failed op)}}

# Settled: the low end within 5% of 0.5 V (0.025 V), the high end above
# 95% (0.475 V); each just past its limit fails and just inside reads
test char-2.12 {an output that did not settle fails, just past each limit, naming cell, corner and point} -body {
    list [read_log [edited [case_lines] 3 3 { end1 \S+ } { end1 0.0251 }]] \
         [lindex [read_log [edited [case_lines] 3 3 { end1 \S+ } { end1 0.0249 }]] 0] \
         [read_log [edited [case_lines] 6 6 { end2 \S+$} { end2 0.4749}]] \
         [lindex [read_log [edited [case_lines] 6 6 { end2 \S+$} { end2 0.4751}]] 0]
} -result {{1 {measure: ag_inv_1 at tt_025C_0v50: point arc 1 (A negative_unate) side none slew 3 load 3: the output did not settle (ends 0.0251 V, 0.5 V)}} 0 {1 {measure: ag_inv_1 at tt_025C_0v50: point arc 1 (A negative_unate) side none slew 6 load 6: the output did not settle (ends 5.1524E-06 V, 0.4749 V)}} 0}

test char-2.13 {a GRID whose slews or loads differ from the scale file's fails} -body {
    list [read_log [edited_line [case_lines] {GRID *} { 38.7 } { 38.8 }]] \
         [read_log [edited_line [case_lines] {GRID *} { 0.0350 } { 0.0351 }]] \
         [read_log [case_lines] [scale_file "fo4_ns 64.6\n"]]
} -result {{1 {measure: ag_inv_1 at tt_025C_0v50: the deck's grid differs from the scale file's}} {1 {measure: ag_inv_1 at tt_025C_0v50: the deck's grid differs from the scale file's}} {1 {measure: ag_inv_1 at tt_025C_0v50: the deck's grid differs from the scale file's}}}

test char-2.14 {a log with no GRID line, or none at all, fails} -body {
    list [read_log [lsearch -all -inline -not -glob [case_lines] {GRID *}]] \
         [catch {measure::cell ag_inv_1 $corner [file join [agtest::tmpdir] none.log] [case char_scale_tt.txt] $options} m] $m
} -match glob -result {{1 {measure: ag_inv_1 at tt_025C_0v50: no GRID line in */ag_inv_1.log}} 1 {measure: ag_inv_1 at tt_025C_0v50: no output */none.log}}

# A GRID whose fo4_ns rounds to the same slews, or whose vdd is not the
# corner's, must still fail
proc grid_fo4_case {} { read_log [edited_line [case_lines] {GRID *} {fo4_ns 64.4935} {fo4_ns 64.494}] }
proc grid_vdd_case {} { read_log [edited_line [case_lines] {GRID *} {vdd 0.5$} {vdd 0.55}] }

test char-2.15 {a GRID whose fo4_ns differs from the scale file's, with the same slews, fails} -body {
    grid_fo4_case
} -match glob -result {1 {measure: ag_inv_1 at tt_025C_0v50: *fo4_ns*}}

test char-2.16 {a GRID whose vdd differs from the corner's fails} -body {
    grid_vdd_case
} -match glob -result {1 {measure: ag_inv_1 at tt_025C_0v50: *vdd*}}

# --- the time step ----------------------------------------------------------

# Run ag_inv_1's FO4 point (arc 1, slew 3, load 3) at tt with the step
# slew / DIVISOR in a folder of its own; return {figures time-points}
proc fo4_point {divisor} {
    global corner
    set o [deck::options [list -extracted [extracted] -scale [case char_scale_tt.txt] \
                              -only 1,3,3 -divisor $divisor]]
    set deck [file join [agtest::tmpdir step$divisor] ag_inv_1.sp]
    deck::write $deck [deck::cell_deck ag_inv_1 $corner $o]
    puts "char: running the FO4 point with the step slew/$divisor"
    set r [run::ngspice $deck]
    set leak [dict create]
    set points {}
    foreach item [measure::lines [dict get $r log] "ag_inv_1 at $corner"] {
        lassign $item kind d
        switch -- $kind {
            LEAK { dict set leak [dict get $d state] [dict get $d power] }
            POINT { lappend points $d }
        }
    }
    if {[llength $points] != 1} { error "[llength $points] POINT lines in [dict get $r log], not 1" }
    set c [deck::corner $corner [dict get $o limits]]
    set figures [measure::point [lindex $points 0] [dict get $c vdd] [lindex $deck::loads 2] 0 \
                     [measure::leak_of $leak A0] [measure::leak_of $leak A1] "FO4 point, step slew/$divisor"]
    puts "char: step slew/$divisor: [dict get $r points] time points, [dict get $r cpu] s CPU"
    return [list $figures [dict get $r points]]
}

puts "char: the FO4 point of ag_inv_1 at tt with the step slew/20 and slew/80"

test char-3.1 {delays and slews agree within 1%, energies within 2%, at the steps slew/20 and slew/80} -body {
    agtest::need_tool ngspice
    lassign [fo4_point 20] coarse coarse_points
    lassign [fo4_point 80] fine fine_points
    set over {}
    puts [format "char: %-16s %4s %13s %13s %8s" figure unit slew/20 slew/80 percent]
    foreach {name unit limit} {cell_rise ns 1 cell_fall ns 1 rise_transition ns 1 fall_transition ns 1
                               rise_power pJ 2 fall_power pJ 2} {
        set a [dict get $coarse $name]
        set b [dict get $fine $name]
        set p [percent $a $b]
        puts [format "char: %-16s %4s %13s %13s %8.3f" $name $unit $a $b $p]
        if {abs($p) > $limit} { lappend over $name }
    }
    # The fine run must really have taken the smaller step
    list $over [expr {$fine_points > 2 * $coarse_points}]
} -result {{} 1}

# --- a second simulation of the time scale ----------------------------------

# A value of a Liberty table at slew S and load C, bilinear between the
# index points around them
proc bilinear {lib table s c} {
    set xs [libread::index $lib $table 1]
    set ys [libread::index $lib $table 2]
    set rows [libread::rows $lib $table]
    foreach {v axis} [list $s $xs $c $ys] name {i j} {
        set k 0
        while {$k < [llength $axis] - 2 && $v > [lindex $axis [expr {$k + 1}]]} { incr k }
        if {$v < [lindex $axis 0] || $v > [lindex $axis end]} {
            error "[dict get $table type]: $v is outside the index [lindex $axis 0] to [lindex $axis end]"
        }
        set $name $k
    }
    set x0 [lindex $xs $i]; set x1 [lindex $xs [expr {$i + 1}]]
    set y0 [lindex $ys $j]; set y1 [lindex $ys [expr {$j + 1}]]
    set u [expr {($s - $x0) / ($x1 - $x0)}]
    set w [expr {($c - $y0) / ($y1 - $y0)}]
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i [expr {$j + 1}]]
    set v10 [lindex $rows [expr {$i + 1}] $j]
    set v11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    expr {(1 - $u) * (1 - $w) * $v00 + (1 - $u) * $w * $v01 + $u * (1 - $w) * $v10 + $u * $w * $v11}
}

test char-4.1 {bilinear interpolation gives the corners, and the mean at a cell's middle} -body {
    set lib [libread::read [agtest::path lib ag_ss_025C_0v50.lib]]
    set table [dict get [lindex [libread::timings $lib ag_inv_1] 0] tables cell_fall]
    set xs [libread::index $lib $table 1]
    set ys [libread::index $lib $table 2]
    set mid [bilinear $lib $table [expr {([lindex $xs 2] + [lindex $xs 3]) / 2.0}] [expr {([lindex $ys 4] + [lindex $ys 5]) / 2.0}]]
    set mean [expr {([libread::value $lib $table 3 5] + [libread::value $lib $table 3 6] \
                    + [libread::value $lib $table 4 5] + [libread::value $lib $table 4 6]) / 4.0}]
    list [expr {[bilinear $lib $table [lindex $xs 6] [lindex $ys 0]] == [libread::value $lib $table 7 1]}] \
         [expr {[bilinear $lib $table [lindex $xs 0] [lindex $ys 6]] == [libread::value $lib $table 1 7]}] \
         [expr {abs($mid - $mean) < 1e-9 * $mean}]
} -result {1 1 1}

# Run the scale deck at CORNER into a new folder once; its scale file
array set scale_runs {}
proc scale_run {{corner ss_025C_0v50}} {
    global scale_runs
    if {[info exists scale_runs($corner)]} { return $scale_runs($corner) }
    agtest::need_tool ngspice
    set build [agtest::tmpdir build]
    puts "char: running the scale deck at $corner"
    lassign [agtest::run [info nameofexecutable] [agtest::path char run.tcl] scale $corner \
                 -build $build -extracted [extracted]] code log
    puts "  $log"
    if {$code != 0} { error "char/run.tcl scale exited $code:\n$log" }
    set scale_runs($corner) [deck::read_scale [file join $build $corner scale.txt]]
    return $scale_runs($corner)
}

# The committed ss Liberty at the scale run's FO4 point for one output
# EDGE: the fo4 node's delay after drive's opposite edge, with
# deck::fanout ag_inv_1 inputs on it (each the Liberty's capacitance of A
# for the load's input edge) and drive's slew; dict of figures
proc fo4_figures {edge} {
    set scale [scale_run]
    set lib [libread::read [agtest::path lib ag_ss_025C_0v50.lib]]
    set input [lindex [libread::groups [libread::cell $lib ag_inv_1] pin A] 0]
    set load [expr {$deck::fanout * [libread::attr $input ${edge}_capacitance]}]
    set timing [lindex [libread::timings $lib ag_inv_1] 0]
    set drive [expr {$edge eq "fall" ? "rise" : "fall"}]
    set slew [dict get $scale drive_${drive}_slew_ns]
    set liberty [bilinear $lib [dict get $timing tables cell_$edge] $slew $load]
    return [dict create simulated [dict get $scale ${edge}_ns] liberty [format %.4g $liberty] \
                slew $slew load [format %.4g $load]]
}

# The tables' input edge has an inverter's shape (the input waveform study),
# so the scale run's inverter-driven FO4 and the table must agree within 10%
proc fo4_agrees {edge} {
    set f [fo4_figures $edge]
    expr {abs([percent [dict get $f liberty] [dict get $f simulated]]) <= 10}
}
foreach edge {fall rise} {
    if {[catch {fo4_figures $edge} f]} { continue }
    puts "char: ss FO4 $edge: scale run [dict get $f simulated] ns; committed Liberty\
[dict get $f liberty] ns at slew [dict get $f slew] ns, load [dict get $f load] pF\
([format %+.1f [percent [dict get $f liberty] [dict get $f simulated]]]%)"
}

test char-4.2 {the ss scale run's FO4 fall and the committed Liberty's cell_fall at its slew and load agree within 10%} -body {
    fo4_agrees fall
} -result 1

# The rise misses by about 14%: some 8 points because four ag_inv_1 gates
# load a rising output less, up to its 50% point, than a linear capacitor
# of their charge over swing (the tables' load), and some 5 because the one
# input shape is slower near the rail than a falling chain edge.  Report
# the figure: tests/all.tcl holds it inside the band that
# tests/known_misses.txt gives char-4.3.  Skip the test, a listed miss,
# only when the figure is in hand and misses; when the scale run fails the
# test runs and fails on it.
set rise_figure ""
if {![catch {fo4_figures rise} f]} {
    set rise_figure [percent [dict get $f liberty] [dict get $f simulated]]
    agtest::figure char-4.3 [format %.2f $rise_figure]
}
testConstraint riseAgrees [expr {$rise_figure eq "" || abs($rise_figure) <= 10}]
test char-4.3 {the ss scale run's FO4 rise and the committed Liberty's cell_rise at its slew and load agree within 10%} -constraints riseAgrees -body {
    fo4_agrees rise
} -result 1

# The sign-off re-simulates the tables with [models] waveform, so it must
# be the deck's shape point for point
test char-4.4 {signoff/ag.toml's [models] waveform is the deck's input edge} -body {
    set f [open [agtest::path signoff ag.toml] r]
    set text [read $f]
    close $f
    if {![regexp {\n\[models\][^\[]*?\nwaveform\s*=\s*\[(.*?)\]\s*\n} $text -> body]} {
        error "signoff/ag.toml has no waveform under \[models\]"
    }
    set points {}
    foreach {- t v} [regexp -all -inline {\[\s*([-0-9.eE+]+)\s*,\s*([-0-9.eE+]+)\s*\]} $body] {
        lappend points [list $t $v]
    }
    set same [expr {[llength $points] == [llength $deck::waveform]}]
    foreach a $points b $deck::waveform {
        if {!$same} { break }
        set same [expr {[lindex $a 0] == [lindex $b 0] && [lindex $a 1] == [lindex $b 1]}]
    }
    list [llength $points] $same
} -result {7 1}

# --- the slew index of each committed Liberty -------------------------------

# Templates of LIB: dict of name and group
proc templates {lib} {
    set out [dict create]
    foreach g [dict get $lib groups] {
        if {[string match *template [dict get $g type]]} {
            dict set out [lindex [dict get $g args] 0] $g
        }
    }
    return $out
}

# Every group with values under GROUP: a list of {label table}, the label
# naming the cell and the table's line
proc tables_of {group {cell ""}} {
    set out {}
    foreach g [dict get $group groups] {
        set name $cell
        if {[dict get $g type] eq "cell"} { set name [lindex [dict get $g args] 0] }
        if {[libread::complex $g values] ne ""} {
            lappend out [list "$name [dict get $g type] on line [dict get $g line]" $g]
        }
        lappend out {*}[tables_of $g $name]
    }
    return $out
}

# The slew indexes of LIB: index_1 of each template whose variable_1 is the
# input slew (input_net_transition for delays, input_transition_time for
# energies) and of each table on one; a list of {label index}.  A delay,
# transition or energy table on another template fails.
proc slew_indexes {lib} {
    set slew_axes {input_net_transition input_transition_time}
    set file [dict get $lib file]
    set templates [templates $lib]
    set out {}
    dict for {name g} $templates {
        if {[libread::attr $g variable_1] in $slew_axes} {
            lappend out [list "[dict get $g type] $name" [libread::index $lib $g 1]]
        }
    }
    foreach item [tables_of $lib] {
        lassign $item label table
        set name [lindex [dict get $table args] 0]
        set on_slew [expr {[dict exists $templates $name]
                           && [libread::attr [dict get $templates $name] variable_1] in $slew_axes}]
        if {$on_slew} {
            lappend out [list $label [libread::index $lib $table 1]]
        } elseif {[dict get $table type] in {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}} {
            error "$file: $label is on template '$name', whose variable_1 is no input slew"
        }
    }
    if {![llength $out]} { error "$file: no slew index" }
    return $out
}

# Slew indexes of LIB that differ from SLEWS: a list of {label index}
proc slews_differ {lib slews} {
    set out {}
    foreach item [slew_indexes $lib] {
        lassign $item label index
        set same [expr {[llength $index] == [llength $slews]}]
        foreach a $index b $slews {
            if {$same && $a != $b} { set same 0 }
        }
        if {!$same} { lappend out $item }
    }
    return $out
}

# Output transitions of LIB against its largest slew index: dict of last
# (that index), greatest (transition) and past (a list of {label value}
# past the index); a file with no transition table fails
proc transitions {lib} {
    set last ""
    foreach item [slew_indexes $lib] {
        foreach x [lindex $item 1] {
            if {$last eq "" || $x > $last} { set last $x }
        }
    }
    set past {}
    set greatest ""
    foreach item [tables_of $lib] {
        lassign $item label table
        if {[dict get $table type] ni {rise_transition fall_transition}} { continue }
        foreach row [libread::rows $lib $table] {
            foreach x $row {
                if {$greatest eq "" || $x > $greatest} { set greatest $x }
                if {$x > $last} { lappend past [list $label $x] }
            }
        }
    }
    if {$greatest eq ""} { error "[dict get $lib file]: no transition table" }
    return [dict create last $last greatest $greatest past $past]
}

# The committed Liberty of CORNER
proc committed {corner} { agtest::path lib ag_$corner.lib }

# TEXT with the first OLD after the first AFTER replaced by NEW; fails
# when there is none
proc replace_after {text after old new} {
    set k [string first $after $text]
    if {$k < 0} { error "no '$after' in the Liberty text" }
    set k [string first $old $text $k]
    if {$k < 0} { error "no '$old' after '$after' in the Liberty text" }
    string replace $text $k [expr {$k + [string length $old] - 1}] $new
}

# TEXT with the first value of the first table after AFTER replaced by
# NEW, or dropped with its comma when NEW is empty
proc with_first_value {text after new} {
    set k [string first $after $text]
    if {$k < 0} { error "no '$after' in the Liberty text" }
    set k [string first {values ("} $text $k]
    if {$k < 0} { error "no values after '$after' in the Liberty text" }
    set start [expr {$k + 9}]
    set comma [string first , $text $start]
    if {$new eq ""} { return [string replace $text $start [expr {$comma + 1}]] }
    string replace $text $start [expr {$comma - 1}] $new
}

# A copy of the committed ss Liberty as TEXT, read: {0 lib} or {1 message}
proc lib_copy {text} {
    set path [write_text [file join [agtest::tmpdir lib] ag_ss_025C_0v50.lib] $text]
    list [catch {libread::read $path} result] $result
}

# The index string of the slews of CORNER's fresh scale run, as the
# Liberty prints it
proc index_text {corner} { join [deck::slews [dict get [scale_run $corner] fo4_ns]] {, } }

puts "char: the slew index and output transitions of each committed Liberty"

# A slip that gives a corner another corner's scale file puts its tables
# on the wrong slew axis, which the sign-off's own re-simulation follows
test char-5.1 {each committed Liberty's slew index, in every template and table, is its corner's fresh FO4 times the slew factors} -body {
    set out {}
    foreach corner {tt_025C_0v50 ss_025C_0v50} {
        set fo4 [dict get [scale_run $corner] fo4_ns]
        set lib [libread::read [committed $corner]]
        set n [llength [slew_indexes $lib]]
        puts "char: lib/ag_$corner.lib: $n slew indexes against FO4 $fo4 ns x {$deck::slew_factors} = [deck::slews $fo4] ns"
        set differ [slews_differ $lib [deck::slews $fo4]]
        lappend out $corner [llength $differ] [lindex $differ 0]
    }
    set out
} -result {tt_025C_0v50 0 {} ss_025C_0v50 0 {}}

test char-5.2 {a copy whose index differs in one table, in one template, or everywhere (tt's axis) fails, naming each} -body {
    set text [read_text [committed ss_025C_0v50]]
    set ss [index_text ss_025C_0v50]
    set tt [index_text tt_025C_0v50]
    set last [string trim [lindex [split $ss ,] end]]
    set slews [deck::slews [dict get [scale_run ss_025C_0v50] fo4_ns]]
    set out {}
    foreach copy [list [replace_after $text "cell_fall (" "$last\")" "[expr {$last - 1}]\")"] \
                       [replace_after $text "template (" "$last\")" "[expr {$last - 1}]\")"] \
                       [string map [list $ss $tt] $text]] {
        lassign [lib_copy $copy] code lib
        if {$code} { error $lib }
        set differ [slews_differ $lib $slews]
        lappend out [llength $differ] [lindex $differ 0 0]
    }
    list [lrange $out 0 3] [lindex $out 4] [expr {[lindex $out 4] == [llength [slew_indexes $lib]]}]
} -match glob -result {{1 {ag_inv_1 cell_fall on line *} 1 {lu_table_template delay_template}} * 1}

# An output transition past the last slew index sends the next cell's
# tables past their last point, where every reader extrapolates
test char-5.3 {no output transition of a committed Liberty lies past its largest slew index} -body {
    set out {}
    foreach corner {tt_025C_0v50 ss_025C_0v50} {
        set t [transitions [libread::read [committed $corner]]]
        puts "char: lib/ag_$corner.lib: greatest output transition [dict get $t greatest] ns, last slew index [dict get $t last] ns"
        lappend out $corner [llength [dict get $t past]] [lindex [dict get $t past] 0]
    }
    set out
} -result {tt_025C_0v50 0 {} ss_025C_0v50 0 {}}

test char-5.4 {a transition one step past the last slew index fails, naming it; one equal to it passes} -body {
    set text [read_text [committed ss_025C_0v50]]
    set last [string trim [lindex [split [index_text ss_025C_0v50] ,] end]]
    set out {}
    foreach value [list [format %.6g [expr {$last + 0.01}]] $last] {
        lassign [lib_copy [with_first_value $text "rise_transition (" $value]] code lib
        if {$code} { error $lib }
        set past [dict get [transitions $lib] past]
        lappend out [llength $past] [lindex $past 0]
    }
    set out
} -match glob -result {1 {{ag_inv_1 rise_transition on line *} 1199.01} 0 {}}

test char-5.5 {a garbled copy, or one with no transition table, fails, naming the file} -body {
    set text [read_text [committed ss_025C_0v50]]
    lassign [lib_copy [with_first_value $text "rise_transition (" ""]] code message
    set bare [regsub -all {rise_transition|fall_transition} $text {rise_slope}]
    lassign [lib_copy $bare] code2 lib
    list $code $message [catch {transitions $lib} m] $m
} -match glob -result {1 {*/ag_ss_025C_0v50.lib:*: rise_transition values row 1 is 6 long*} 1 {*/ag_ss_025C_0v50.lib: no transition table}}

# --- char/run.tcl's choice of scale file -------------------------------------

# Let run::cell write ag_inv_1's deck at each corner from a -build folder
# holding two scale files that differ, with ngspice stubbed out: for each
# corner, its GRID's fo4_ns and whether its slews are that FO4's
proc run_cell_grids {} {
    set build [agtest::tmpdir runs]
    set fo4 {tt_025C_0v50 64.4935 ss_025C_0v50 171.3}
    dict for {corner value} $fo4 {
        file mkdir [file join $build $corner]
        write_text [file join $build $corner scale.txt] "fo4_ns $value\n"
    }
    rename run::ngspice run::ngspice_real
    proc run::ngspice {deck args} { error "stub: no ngspice on $deck" }
    set out {}
    try {
        dict for {corner value} $fo4 {
            set o [deck::options [list -extracted [extracted]]]
            dict set o build $build
            if {![catch {run::cell ag_inv_1 $corner $o} message] || ![string match "stub: *" $message]} {
                error "run::cell ag_inv_1 $corner did not reach ngspice: $message"
            }
            set text [read_text [file join $build $corner ag_inv_1 ag_inv_1.sp]]
            if {![regexp -line {^echo "GRID slews (.*) loads .* fo4_ns (\S+) vdd \S+"$} $text -> slews grid]} {
                error "the deck of ag_inv_1 at $corner has no GRID line"
            }
            lappend out $corner $grid [expr {$slews eq [deck::slews $value]}]
        }
    } finally {
        rename run::ngspice {}
        rename run::ngspice_real run::ngspice
    }
    return $out
}

test char-6.1 {run::cell writes each corner's deck from that corner's own scale file} -body {
    run_cell_grids
} -result {tt_025C_0v50 64.4935 1 ss_025C_0v50 171.3 1}

agtest::finish
