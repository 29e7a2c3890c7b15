# Chain bench tests

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]
source [agtest::path studies chain chain.tcl]
source [agtest::path tests cases chain short.tcl]

# Draw the chains and hold them to the committed listing; read OpenSTA's
# report of the short chain and the hand-written echo lines of its deck,
# whole, garbled, cut and moved past each limit; pick the worst from
# unequal figures in both orders; run chain 4 at tt by both tools (about
# 25 s of CPU) and hold its difference to its band; plant a doubled delay
# and a swapped edge in scratch copies of the bench and watch them fail.

# Draw and extract the three cells as `make extract` does, in a copy of
# signoff/ and cdl/ holding the fresh GDS: signoff extract takes the layout
# from build/gds/ under the folder it runs in, and the tree's build/ may be
# stale or missing (CI runs the tests before it builds)
proc extract_cells {} {
    set magic [agtest::need_tool magic]
    set signoff [agtest::need_tool signoff]
    set rc [agtest::need_file [file join [agtest::pdk_root] sky130A libs.tech magic sky130A.magicrc] "the kit's magicrc"]
    set root [agtest::tmpdir tree]
    foreach d {signoff cdl} { file copy [agtest::path $d] [file join $root $d] }
    set here [pwd]
    cd $root
    foreach cell $chain::cells {
        puts "chain: drawing $cell"
        lassign [agtest::run $magic -dnull -noconsole -rcfile $rc \
                     [agtest::path cells $cell $cell.tcl] [file join $root build] < /dev/null] code log
        if {$code != 0 || ![file exists [file join $root build gds $cell.gds]]} {
            cd $here
            error "magic on cells/$cell/$cell.tcl exited $code and wrote no GDS:\n[string range $log end-2000 end]"
        }
    }
    puts "chain: extracting the three cells"
    lassign [agtest::run $signoff extract signoff/ag.toml {*}$chain::cells \
                 --to [file join $root extracted] --out [file join $root report]] code log
    cd $here
    foreach cell $chain::cells {
        if {$code != 0 || ![file isfile [file join $root extracted $cell.spice]]} {
            error "signoff extract exited $code and wrote no $cell.spice:\n$log"
        }
    }
    return [file join $root extracted]
}
set chain::extracted [extract_cells]

set corner tt_025C_0v50
set grid [chain::grid $corner]
set vdd [dict get [deck::corner $corner [agtest::path signoff ag.limits.toml]] vdd]

proc case {name} { agtest::path tests cases chain $name }

proc slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Error message of a script, or "no error"
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return "no error"
}

# --- the chains -------------------------------------------------------------

puts "chain: drawing the chains"

test chain-1.1 {the generator is Park-Miller: from seed 1 its 10000th state is 1043618065; draws land in 0 to N-1} -body {
    set state 1
    for {set i 0} {$i < 10000} {incr i} { lassign [chain::draw $state 4] state value }
    list $state [chain::draw 1 100] [chain::draw 2147483646 4]
} -result {1043618065 {16807 0} {2147466840 3}}

test chain-1.2 {the seed's chains are the committed listing} -body {
    expr {[string trim [chain::listing]] eq [string trim [slurp [case chains.txt]]]}
} -result 1

test chain-1.3 {every stage of the seed's chains passes its input: a nand2's side at 1, an xor2's at either level} -body {
    set sides {}
    foreach c [chain::chains $chain::seed $chain::count $chain::stages] {
        chain::edges $c
        foreach stage [dict get $c stages] {
            foreach gate [concat [list $stage] [dict get $stage loads]] {
                dict for {p v} [dict get $gate sides] { lappend sides [dict get $gate cell]=$v }
            }
        }
    }
    lsort -unique $sides
} -result {ag_nand2_1=1 ag_xor2_1=0 ag_xor2_1=1}

test chain-1.4 {a chain with a nand2's side at 0 does not pass its input and fails} -body {
    set held [dict replace $short stages [lreplace [dict get $short stages] 2 2 \
        {cell ag_nand2_1 pin B sides {A 0} loads {} wire 0.0}]]
    list [chain::edges $short] [failure {chain::edges $held}]
} -result {{fall rise fall} {chain: chain 0 does not pass its input}}

test chain-1.5 {the short chain's netlists: side inputs at the rails or constants, the wire as a capacitor and as a net load} -body {
    set deck [chain::spice_deck $short $corner $grid]
    set lines [lsearch -all -inline -regexp [split $deck \n] {^(x|cwire)}]
    set verilog [chain::verilog $short]
    set script [chain::sta_script $short $grid chain.v]
    list $lines [lsearch -all -inline -regexp [split $verilog \n] {ag_}] \
        [lsearch -all -inline -regexp [split $script \n] {^set_}]
} -result {{{xdrive in vgnd vnb vpb vpwr n0 ag_inv_1} {xload0_1 n0 vpwr vgnd vnb vpb vpwr load0_1_out ag_nand2_1} {xstage1 n0 vpwr vgnd vnb vpb vpwr n1 ag_xor2_1} {cwire1 n1 0 1.5e-15} {xstage2 vpwr n1 vgnd vnb vpb vpwr n2 ag_nand2_1} {xload2_1 n2 vgnd vnb vpb vpwr load2_1_out ag_inv_1}} {{  ag_inv_1 drive (.A(in), .Y(n0));} {  ag_nand2_1 load0_1 (.A(n0), .B(1'b1), .Y(load0_1_out));} {  ag_xor2_1 stage1 (.A(n0), .B(1'b1), .X(n1));} {  ag_nand2_1 stage2 (.A(1'b1), .B(n1), .Y(n2));} {  ag_inv_1 load2_1 (.A(n2), .Y(load2_1_out));}} {{set_input_transition 38.83 [get_ports in]} {set_load 0.0015 [get_nets n1]}}}

test chain-1.6 {the input edge is the Liberty's shape at the stated slew, rising then falling, and the step is an FO4 delay over 20} -body {
    set deck [chain::spice_deck $short $corner $grid]
    lassign [chain::times $short $grid] t1 t2 end length step
    regexp -line {^vin in 0 pwl\((.*)\)$} $deck -> points
    set want [concat 0 0 [deck::edge_points $t1 38.83e-9 $vdd 1] [deck::edge_points $t2 38.83e-9 $vdd 0]]
    list [expr {$points eq $want}] [format %.4g $step] [regexp -line "^tran [deck::figure $step] [deck::figure $end] 0 [deck::figure $step]\$" $deck]
} -result {1 3.236e-09 1}

# --- the OpenSTA reader -----------------------------------------------------

puts "chain: OpenSTA on the short chain"

set sta_folder [agtest::tmpdir sta]
set sta_stages ""
catch {set sta_stages [chain::run_sta $short $grid $sta_folder]}
set sta_text ""
catch {set sta_text [slurp [file join $sta_folder sta.log]]}

# Read TEXT as OpenSTA's output of the short chain
proc sta_read {text} {
    global short
    chain::sta_stages $short [chain::read_sta $text]
}

test chain-2.1 {OpenSTA's path of the short chain reads to three stages a launch, edges alternating, arrivals rising} -body {
    set out {}
    foreach launch {rise fall} {
        set list [dict get [sta_read $sta_text] $launch]
        set arrivals [lmap s $list {dict get $s arrival}]
        lappend out [lmap s $list {dict get $s edge}] [expr {$arrivals eq [lsort -real $arrivals]}]
    }
    set out
} -result {{fall rise fall} 1 {rise fall rise} 1}

test chain-2.2 {the 1.5 fF set_load on the xor2's output reaches OpenSTA: its cap is the nand2's B rise_capacitance plus the wire, the net rising} -body {
    set lib [libread::read [dict get $grid lib]]
    set pin [lindex [libread::groups [libread::cell $lib ag_nand2_1] pin B] 0]
    set want [expr {[libread::attr_number $lib $pin rise_capacitance] + 0.0015}]
    regexp -line {^\s+(\S+)\s+\S+\s+\S+\s+\S+ \^ stage1/X \(ag_xor2_1\)$} $sta_text -> cap
    expr {abs($cap - $want) <= 0.00006}
} -result 1

test chain-2.3 {a garbled row of OpenSTA's path fails} -body {
    regsub -line {^(\s+\S+\s+)\S+(.* stage1/X \(ag_xor2_1\))$} $sta_text {\1l5.20\2} garbled
    failure {sta_read $garbled}
} -match glob -result {chain: OpenSTA output line * unparsed line '*l5.20*stage1/X (ag_xor2_1)'}

test chain-2.4 {a missing row of OpenSTA's path fails} -body {
    regsub -line {^.* stage1/X \(ag_xor2_1\)\n} $sta_text {} cut
    failure {sta_read $cut}
} -match glob -result {chain: chain 0: OpenSTA's path from the input's rise runs '*stage1/A:ag_xor2_1:fall stage2/B*', not '*'}

test chain-2.5 {a missing launch, a path with no arrival time and an OpenSTA error fail} -body {
    set at [string first "LAUNCH fall" $sta_text]
    set no_fall [string range $sta_text 0 [expr {$at - 1}]]
    set no_end [string range $no_fall 0 [string last \n $no_fall [string first "data arrival time" $no_fall]]]
    list [failure {sta_read $no_fall}] [failure {sta_read "${no_end}LAUNCH fall"}] \
        [failure {sta_read "Error: chain.v line 3, module ag_xor3_1 not found\n$sta_text"}]
} -result {{chain: OpenSTA printed no path from the input's fall} {chain: OpenSTA's path from the input's rise has no arrival time} {chain: OpenSTA: Error: chain.v line 3, module ag_xor3_1 not found}}

# --- the ngspice reader -----------------------------------------------------

puts "chain: the ngspice reader on hand-written echo lines"

set log [slurp [case short.echo]]
set times [chain::times $short $grid]
lassign $times t1 t2 end

# Read TEXT as the short chain's ngspice output
proc spice_read {text} {
    global short grid vdd times
    chain::read_spice $text $short $grid $vdd $times
}

# The figures of one launch, ns, rounded
proc rounded {d launch} {
    lmap s [dict get $d $launch] { list [dict get $s edge] [format %.1f [dict get $s arrival]] [format %.1f [dict get $s slew]] }
}

# The log with stage K's KEY set to VALUE
proc with {k key value} {
    global log
    regsub -line "^(STAGE index $k .*\\m$key) \\S+" $log "\\1 $value" out
    return $out
}

test chain-3.1 {the hand lines read to their figures in ns, each launch's edges from the chain's logic} -body {
    set d [spice_read $log]
    list [rounded $d rise] [rounded $d fall]
} -result {{{fall 51.0 22.0} {rise 162.0 63.0} {fall 210.0 23.0}} {{rise 59.0 41.0} {fall 150.0 32.0} {rise 220.0 55.0}}}

test chain-3.2 {a garbled line, a missing field and an extra word fail} -body {
    list [failure {spice_read [string map {rise_slew rise_slw} $log]}] \
         [failure {spice_read [string map {" end2 0.5" ""} $log]}] \
         [failure {spice_read [string map {"end1 0.5 end2 0" "end1 0.5 end2 0 0"} $log]}]
} -match glob -result {{measure: chain 0: unparsed line 'INPUT rise_slw *' (expected 'rise_slew')} {measure: chain 0: unparsed line 'STAGE index 0 *' (expected 'end2')} {measure: chain 0: unparsed line 'STAGE index 1 *' (extra words)}}

test chain-3.3 {a missing STAGE line, a missing INPUT line, a stage twice and a stage beyond the chain fail} -body {
    set lines [split $log \n]
    set stage2 [lsearch -inline $lines {STAGE index 2 *}]
    list [failure {spice_read [join [lsearch -all -inline -not $lines {STAGE index 1 *}] \n]}] \
         [failure {spice_read [join [lsearch -all -inline -not $lines {INPUT *}] \n]}] \
         [failure {spice_read "$log\n$stage2"}] \
         [failure {spice_read "$log\n[string map {"index 2" "index 3"} $stage2]"}]
} -result {{chain: chain 0: no STAGE line of stage 1} {chain: chain 0: no INPUT line} {chain: chain 0: stage 2 twice} {chain: chain 0: a STAGE line of stage '3'}}

test chain-3.4 {a failed meas, which leaves its value empty, and a word for a figure fail} -body {
    list [failure {spice_read [string map {"fall_arrival 1.5e-07 " "fall_arrival "} $log]}] \
         [failure {spice_read [with 2 rise_slew nan]}]
} -result {{measure: chain 0 stage 1: fall_arrival is '', not a finite number (a failed meas)} {measure: chain 0 stage 2: rise_slew is 'nan', not a finite number (a failed meas)}}

test chain-3.5 {an arrival within its launch's window reads; one just past it, or at zero, fails} -body {
    set inside [deck::figure [expr {($t2 - $t1) * 0.999}]]
    set past [deck::figure [expr {($t2 - $t1) * 1.001}]]
    set late [deck::figure [expr {($end - $t2) * 1.001}]]
    list [llength [dict get [spice_read [with 2 rise_arrival $inside]] rise]] \
         [failure {spice_read [with 2 rise_arrival $past]}] \
         [failure {spice_read [with 1 fall_arrival $late]}] \
         [failure {spice_read [with 0 rise_arrival 0]}]
} -match glob -result {3 {chain: chain 0 stage 2: the arrival after the input's rise is * s, outside its window of * s} {chain: chain 0 stage 1: the arrival after the input's fall is * s, outside its window of * s} {chain: chain 0 stage 0: the arrival after the input's rise is 0 s, outside its window of * s}}

test chain-3.6 {a node 4.9% of the swing from its level reads; 5.1% fails, at the start and after each launch} -body {
    list [llength [dict get [spice_read [with 1 end1 0.4755]] rise]] \
         [failure {spice_read [with 1 end1 0.4745]}] \
         [failure {spice_read [with 0 start 0.4745]}] \
         [failure {spice_read [with 2 end2 0.4745]}] \
         [failure {spice_read [with 1 start 0.0255]}]
} -result {3 {chain: chain 0 stage 1: end1 is 0.4745 V, not settled at 0.5 V} {chain: chain 0 stage 0: start is 0.4745 V, not settled at 0.5 V} {chain: chain 0 stage 2: end2 is 0.4745 V, not settled at 0.5 V} {chain: chain 0 stage 1: start is 0.0255 V, not settled at 0 V}}

test chain-3.7 {an input edge 0.9% off the stated slew reads; 1.1% off fails, rising or falling} -body {
    list [llength [dict get [spice_read [string map {"rise_slew 3.883e-08 fall" "rise_slew 3.918e-08 fall"} $log]] rise]] \
         [failure {spice_read [string map {"rise_slew 3.883e-08 fall" "rise_slew 3.926e-08 fall"} $log]}] \
         [failure {spice_read [string map {"fall_slew 3.883e-08" "fall_slew 3.840e-08"} $log]}]
} -result {3 {chain: chain 0: the input's rise_slew is 3.926e-08 s, not the stated 3.883e-08 s} {chain: chain 0: the input's fall_slew is 3.84e-08 s, not the stated 3.883e-08 s}}

# --- the comparison ---------------------------------------------------------

puts "chain: the comparison and the worst pick"

# OpenSTA's stages of the short chain with hand figures
set hand_sta {
    rise {{edge fall arrival 55.0 slew 25.0} {edge rise arrival 170.0 slew 66.0} {edge fall arrival 216.0 slew 27.0}}
    fall {{edge rise arrival 60.0 slew 44.0} {edge fall arrival 158.0 slew 35.0} {edge rise arrival 231.0 slew 58.0}}
}

test chain-4.1 {the worst is the greatest difference apart from zero, in either order; of equals the first} -body {
    list [chain::worst {{a 10.0} {b -30.0}}] [chain::worst {{b -30.0} {a 10.0}}] \
         [chain::worst {{a 30.0} {b -10.0}}] [chain::worst {{b -10.0} {a 30.0}}] \
         [chain::worst {{a 12.5} {b 12.6} {c 12.4}}] [chain::worst {{c 12.4} {b 12.6} {a 12.5}}] \
         [chain::worst {{a -20.0} {b 20.0}}] [chain::worst {{b 20.0} {a -20.0}}]
} -result {{b -30.0} {b -30.0} {a 30.0} {a 30.0} {b 12.6} {b 12.6} {a -20.0} {b 20.0}}

test chain-4.2 {a worst of no figures, or of a word, fails} -body {
    list [failure {chain::worst {}}] [failure {chain::worst {{a 10.0} {b 1O.5}}}] [failure {chain::worst {{a nan}}}]
} -result {{chain: no figures to take the worst of} {chain: '1O.5' of b is not a number} {chain: 'nan' of a is not a number}}

test chain-4.3 {stage delays and the path by both tools, hand figures} -body {
    set rows [chain::compare $short $hand_sta [spice_read $log] rise]
    set delays [lmap r $rows { format %.1f/%.1f [dict get $r sta_delay] [dict get $r spice_delay] }]
    list $delays [lmap x [chain::path $rows] {format %.3f $x}] \
        [lmap x [chain::path [chain::compare $short $hand_sta [spice_read $log] fall]] {format %.3f $x}]
} -result {{55.0/51.0 115.0/111.0 46.0/48.0} {210.000 216.000 6.000 2.857} {220.000 231.000 11.000 5.000}}

test chain-4.4 {an edge that OpenSTA and ngspice see otherwise fails; a path of no delay by ngspice fails} -body {
    set swapped [dict replace $hand_sta rise [lreplace [dict get $hand_sta rise] 1 1 {edge fall arrival 170.0 slew 66.0}]]
    list [failure {chain::compare $short $swapped [spice_read $log] rise}] \
         [failure {chain::path {{sta_delay 5.0 spice_delay 0.0}}}]
} -result {{chain: chain 0: OpenSTA has a fall where ngspice has a rise} {chain: a path delay of 0.0 ns by ngspice is not positive}}

test chain-4.5 {the cell and edge sums: each stage counted once under its cell and output edge} -body {
    set rows [concat [chain::compare $short $hand_sta [spice_read $log] rise]]
    lmap r [chain::by_cell [list $rows]] { dict with r { format "%s %s %d %.1f %+.1f %+.1f" $cell $edge $stages $delay $difference $slew_difference } }
} -result {{ag_inv_1 fall 1 51.0 +4.0 +3.0} {ag_nand2_1 fall 1 48.0 -2.0 +4.0} {ag_xor2_1 rise 1 111.0 +4.0 +3.0}}

# --- chain 4 at tt ----------------------------------------------------------

# Run chain 4, the cheapest of the seed's, at tt by both tools; keep the
# figure of the worst launch, percent of ngspice's path, for the band that
# tests/known_misses.txt gives chain-5.1.  The aim is 25 ns: the test is
# skipped, a listed miss, only when the figure is in hand and misses; when
# the run fails the test runs and fails on it.
set test_chain [lindex [chain::chains $chain::seed $chain::count $chain::stages] 3]
set run_folder [agtest::tmpdir chain4]
set run_error ""
set worst_ns ""
set worst_percent ""
puts "chain: chain 4 at $corner by OpenSTA and ngspice"
if {[catch {
    set run_sta [chain::run_sta $test_chain $grid $run_folder]
    lassign [chain::run_spice $test_chain $corner $grid $run_folder] run_spice run_figures
    set items {}
    foreach launch {rise fall} {
        set rows [chain::compare $test_chain $run_sta $run_spice $launch]
        chain::print $test_chain $corner $grid $launch $rows
        lassign [chain::path $rows] spice sta difference percent
        lappend items [list $launch $difference] [list $launch $percent]
    }
    set worst_ns [lindex [chain::worst [lmap {a b} $items {set a}]] 1]
    set worst_percent [lindex [chain::worst [lmap {a b} $items {set b}]] 1]
    agtest::figure chain-5.1 [format %.2f $worst_percent]
} message]} {
    set run_error $message
}
testConstraint chainAgrees [expr {$worst_ns eq "" || abs($worst_ns) <= 25}]

test chain-5.1 {chain 4 at tt: OpenSTA's path within 25 ns of ngspice's after either launch} -constraints chainAgrees -body {
    if {$run_error ne ""} { error $run_error }
    expr {abs($worst_ns) <= 25}
} -result 1

# A scratch copy of the bench with each pair of MAP applied, loaded in an
# interpreter of its own with the test's extracted netlists; the interpreter
proc scratch {map} {
    set text [slurp [agtest::path studies chain chain.tcl]]
    set edited [string map $map $text]
    if {$edited eq $text} { error "the scratch copy's edit '$map' matches nothing" }
    set edited [string map [list {[file join [file dirname [info script]] .. .. char run.tcl]} \
        [list [agtest::path char run.tcl]]] $edited]
    set path [file join [agtest::tmpdir scratch] chain.tcl]
    set f [open $path w]
    puts -nonewline $f $edited
    close $f
    set i [interp create]
    $i eval [list source $path]
    $i eval [list set chain::extracted $chain::extracted]
    return $i
}

# The band a listed miss has in tests/known_misses.txt, or ""
proc band {name} {
    foreach line [split [slurp [agtest::path tests known_misses.txt]] \n] {
        if {[regexp "^$name: band (\\S+)% to (\\S+)%:" $line -> low high]} { return [list $low $high] }
    }
    return ""
}

test chain-5.2 {a doubled ngspice delay, planted in a scratch copy, puts chain 4 beyond 25 ns and outside chain-5.1's band} -body {
    if {$run_error ne ""} { error $run_error }
    set i [scratch {{arrival [expr {$arrival * 1e9}]} {arrival [expr {$arrival * 2e9}]}}]
    set text [slurp [dict get $run_figures log]]
    set doubled [$i eval [list chain::read_spice $text $test_chain $grid $vdd [chain::times $test_chain $grid]]]
    interp delete $i
    set out {}
    foreach launch {rise fall} {
        lassign [chain::path [chain::compare $test_chain $run_sta $doubled $launch]] spice sta difference percent
        set band [band chain-5.1]
        set inside [expr {$band ne "" && $percent >= [lindex $band 0] && $percent <= [lindex $band 1]}]
        puts [format "chain: with a doubled delay the %s launch differs by %+.1f ns (%+.2f%%)" $launch $difference $percent]
        lappend out [expr {abs($difference) > 25}] $inside
    }
    set out
} -result {1 0 1 0}

test chain-5.3 {a swapped edge in the ngspice measure, planted in a scratch copy, fails on the short chain} -body {
    set i [scratch {{[string toupper [expr {$launch eq "rise" ? $edge : [other $edge]}]]}
                    {[string toupper [expr {$launch eq "rise" ? [other $edge] : $edge}]]}}]
    set folder [agtest::tmpdir swapped]
    set message [failure {$i eval [list chain::run_spice $short $corner $grid $folder]}]
    interp delete $i
    set message
} -match glob -result {chain: chain 0 stage 0: the arrival after the input's rise is * s, outside its window of * s}

agtest::finish
