# Verilog writer

set here [file dirname [info script]]
source [file join $here cells.tcl]
source [file join $here libread.tcl]

# Take each path's (rise, fall) from cell_rise and cell_fall at one index
# point, 1-based: the third slew and the third load (FO4)
set point {3 3}

proc verilog_expr {e} {
    # Liberty-style function to Verilog: ! becomes ~, the rest is shared.
    return [string map {! ~} $e]
}

# Turn a Liberty when into a Verilog condition, as the kit's models write it
proc verilog_condition {when where} {
    # A space between two names is an AND in Liberty, which Verilog has no form for
    if {![regexp {^[A-Za-z0-9_!&|^*+() ]+$} $when] || [regexp {[\w)]\s+[\w(!]} $when]} {
        error "$where: when \"$when\" has an operator the writer does not translate"
    }
    return [string map {* & + |} [string trim $when]]
}

# Give a specify path the polarity of its groups' senses
proc polarity {senses} {
    set s [lsort -unique $senses]
    if {$s eq "positive_unate"} { return "+=>" }
    if {$s eq "negative_unate"} { return "-=>" }
    return "=>"
}

# Print a number for the header
proc short {x} { return [format %.6g $x] }

# Refuse a figure that overflowed: a model never prints inf or nan
proc finite {x what} {
    if {!($x > -Inf && $x < Inf)} { error "$what comes to $x, not a finite number" }
    return $x
}

# Name the library's corner: its default operating conditions, else its
# only operating_conditions group, else the library's name
proc corner {lib} {
    set c [libread::attr $lib default_operating_conditions]
    if {$c ne ""} { return $c }
    set oc [libread::groups $lib operating_conditions]
    if {[llength $oc] == 1} { return [lindex [dict get [lindex $oc 0] args] 0] }
    return [libread::name $lib]
}

# Convert the library's load unit to pF
proc pf_per_unit {lib} {
    set file [dict get $lib file]
    set u [libread::complex $lib capacitive_load_unit]
    if {$u eq ""} { error "$file: no capacitive_load_unit" }
    lassign $u args line
    if {[llength $args] != 2} { error "$file:$line: capacitive_load_unit($args) is not a number and a unit" }
    lassign $args n unit
    set n [libread::number $file $line capacitive_load_unit $n]
    switch -- [string tolower $unit] {
        pf { return $n }
        ff { return [expr {$n / 1000.0}] }
        default { error "$file:$line: capacitive_load_unit in '$unit', not pf or ff" }
    }
}

# Read one cell's specify entries and its index point:
# {ENTRIES SLEW LOAD MERGED}, ENTRIES a list of {CONDITION PIN POLARITY OUT
# RISE FALL}, MERGED 1 where an entry is the slowest of several groups
proc delays {lib cell} {
    global point
    lassign $point pi pj
    set file [dict get $lib file]
    set groups {}
    foreach t [libread::timings $lib $cell] {
        set type [dict get $t timing_type]
        if {$type ne "combinational"} {
            error "$file:[dict get $t line]: $cell timing_type $type: the writer has only combinational delays"
        }
        lappend groups $t
    }
    # Pair each arc of the cell's function with its timing groups
    set pairs {}
    foreach arc [cells::arcs $cell] {
        set pair [list [dict get $arc pin] [dict get $arc out]]
        if {$pair ni $pairs} { lappend pairs $pair }
    }
    foreach t $groups {
        set pair [list [dict get $t related_pin] [dict get $t pin]]
        if {$pair ni $pairs} {
            error "$file:[dict get $t line]: $cell has a timing group from [lindex $pair 0] to [lindex $pair 1], which is no arc of its function"
        }
    }
    set slew ""
    set load ""
    set merged 0
    set entries {}
    foreach pair $pairs {
        lassign $pair pin out
        set mine {}
        foreach t $groups {
            if {[dict get $t related_pin] eq $pin && [dict get $t pin] eq $out} { lappend mine $t }
        }
        if {![llength $mine]} { error "$file: $cell has no timing group from $pin to $out" }
        # Read each group's delays at the point; all tables share its index values
        set rows {}
        foreach t $mine {
            set d {}
            foreach kind {cell_rise cell_fall} {
                if {![dict exists $t tables $kind]} {
                    error "$file:[dict get $t line]: $cell timing group from $pin to $out has no $kind"
                }
                set table [dict get $t tables $kind]
                set i1 [libread::index $lib $table 1]
                set i2 [libread::index $lib $table 2]
                lappend d [libread::value $lib $table $pi $pj]
                set s [lindex $i1 [expr {$pi - 1}]]
                set l [lindex $i2 [expr {$pj - 1}]]
                if {$slew eq ""} { set slew $s; set load $l }
                if {$s != $slew || $l != $load} {
                    error "$file:[dict get $table line]: $cell $kind from $pin has its point at [short $s] ns, [short $l] load; the cell's first table at [short $slew] ns, [short $load]"
                }
            }
            lappend rows [list [dict get $t when] [dict get $t timing_sense] {*}$d]
        }
        # One entry a when where every group has its own; else the slowest
        set whens [lmap r $rows { lindex $r 0 }]
        set conditional [expr {[llength [lsort -unique $whens]] == [llength $whens] && "" ni $whens}]
        if {$conditional} {
            foreach r $rows {
                lassign $r when sense rise fall
                set cond [verilog_condition $when "$file: $cell $pin to $out"]
                lappend entries [list $cond $pin [polarity [list $sense]] $out $rise $fall]
            }
        } else {
            set rise [tcl::mathfunc::max {*}[lmap r $rows { lindex $r 2 }]]
            set fall [tcl::mathfunc::max {*}[lmap r $rows { lindex $r 3 }]]
            lappend entries [list "" $pin [polarity [lmap r $rows { lindex $r 1 }]] $out $rise $fall]
            if {[llength $rows] > 1} { set merged 1 }
        }
    }
    return [list $entries $slew $load $merged]
}

proc write_model {cell outdir lib} {
    set ins [cells::get $cell inputs]
    set outs [cells::get $cell outputs]
    lassign [delays $lib $cell] entries slew load merged
    set unit [pf_per_unit $lib]
    set load_pf [finite [expr {$load * $unit}] "$cell: the third load in pF"]
    # Say what four ag_inv_1 inputs come to, where the library has the
    # inverter and its A pin a capacitance
    set fo4 ""
    if {![catch {libread::cell $lib ag_inv_1} inv]} {
        set a [libread::groups $inv pin A]
        if {[llength $a] == 1 && [dict exists [lindex $a 0] attrs capacitance]} {
            set c [libread::attr_number $lib [lindex $a 0] capacitance]
            set c4 [finite [expr {4 * $c * $unit}] "$cell: four ag_inv_1 A pins in pF"]
            set fo4 " (FO4; four ag_inv_1 A pins are [short $c4] pF)"
        }
    }
    set f [open [file join $outdir $cell.v] w]
    puts $f "// $cell: functional model with delays."
    puts $f "// Generated by char/verilog.tcl from char/cells.tcl and [file tail [dict get $lib file]]; do not edit."
    puts $f "// Delays (rise, fall) are cell_rise and cell_fall of library [libread::name $lib],"
    puts $f "// corner [corner $lib], at the third input transition of the tables, [short $slew] ns,"
    puts $f "// and their third load, [short $load_pf] pF$fo4."
    if {$merged} {
        puts $f "// A path whose timing groups do not each have a when takes their slowest rise and fall."
    }
    puts $f "`timescale 1ns / 1ps"
    puts $f "`default_nettype none"
    puts $f "module $cell ("
    # Ports in the kit's order: inputs, supplies, outputs.
    foreach p $ins { puts $f "    input  wire $p," }
    puts $f "`ifdef USE_POWER_PINS"
    foreach p {VGND VNB VPB VPWR} { puts $f "    inout  wire $p," }
    puts $f "`endif"
    set decl {}
    foreach p $outs { lappend decl "    output wire $p" }
    puts $f [join $decl ",\n"]
    puts $f ");"
    foreach {o e} [cells::get $cell function] {
        puts $f "    assign $o = [verilog_expr $e];"
    }
    puts $f "    specify"
    foreach e $entries {
        lassign $e cond pin arrow out rise fall
        set path [format "(%s %s %s) = (%.3f, %.3f);" $pin $arrow $out $rise $fall]
        if {$cond ne ""} { set path "if ($cond) $path" }
        puts $f "        $path"
    }
    puts $f "    endspecify"
    puts $f "endmodule"
    puts $f "`default_nettype wire"
    close $f
}

# Take a flop's setup and hold at this point of its 3 x 3 tables, 1-based:
# the middle, the third slew of the index for D and the clock
set constraint_point {2 2}

# A flop's delays, setup and hold from the library: dict of rise and fall
# (CLK-to-Q), setup and hold (each a dict of rise and fall, D's edge),
# slew, load and constraint_slew
proc flop_figures {lib cell} {
    global point constraint_point
    lassign $point pi pj
    lassign $constraint_point ci cj
    set file [dict get $lib file]
    set clock [cells::get $cell clock]
    set data [cells::get $cell next_state]
    set out [lindex [cells::get $cell outputs] 0]
    set d [dict create]
    foreach t [libread::timings $lib $cell] {
        set type [dict get $t timing_type]
        set where "$file:[dict get $t line]: $cell"
        if {[dict get $t related_pin] ne $clock} { error "$where: a timing group related to [dict get $t related_pin], not $clock" }
        switch -- $type {
            rising_edge {
                if {[dict get $t pin] ne $out} { error "$where: a rising_edge group on [dict get $t pin], not $out" }
                set kinds {cell_rise rise cell_fall fall}
                set i $pi
                set j $pj
                set name edge
            }
            setup_rising - hold_rising {
                if {[dict get $t pin] ne $data} { error "$where: a $type group on [dict get $t pin], not $data" }
                set kinds {rise_constraint rise fall_constraint fall}
                set i $ci
                set j $cj
                set name [lindex [split $type _] 0]
            }
            default { error "$where: timing_type $type: the writer has rising_edge, setup_rising and hold_rising" }
        }
        if {[dict exists $d $name]} { error "$where: a second $type group" }
        foreach {kind edge} $kinds {
            if {![dict exists $t tables $kind]} { error "$where: the $type group has no $kind" }
            set table [dict get $t tables $kind]
            dict set d $name $edge [finite [libread::value $lib $table $i $j] "$cell $type $kind"]
            if {$name eq "edge"} {
                dict set d slew [lindex [libread::index $lib $table 1] [expr {$i - 1}]]
                dict set d load [lindex [libread::index $lib $table 2] [expr {$j - 1}]]
            } else {
                dict set d constraint_slew [lindex [libread::index $lib $table 2] [expr {$j - 1}]]
            }
        }
    }
    foreach name {edge setup hold} {
        if {![dict exists $d $name]} { error "$file: $cell has no [dict get {edge rising_edge setup setup_rising hold hold_rising} $name] group" }
    }
    return $d
}

proc write_flop {cell outdir lib} {
    set clock [cells::get $cell clock]
    set data [cells::get $cell next_state]
    set out [lindex [cells::get $cell outputs] 0]
    set d [flop_figures $lib $cell]
    set load_pf [finite [expr {[dict get $d load] * [pf_per_unit $lib]}] "$cell: the third load in pF"]
    set f [open [file join $outdir $cell.v] w]
    puts $f "// $cell: positive-edge flop with delays and timing checks."
    puts $f "// Generated by char/verilog.tcl from char/cells.tcl and [file tail [dict get $lib file]]; do not edit."
    puts $f "// CLK-to-Q (rise, fall) is cell_rise and cell_fall of library [libread::name $lib], corner [corner $lib],"
    puts $f "// at the third clock transition, [short [dict get $d slew]] ns, and the third load, [short $load_pf] pF; setup and"
    puts $f "// hold are the middle of the setup_rising and hold_rising tables, D and clock at [short [dict get $d constraint_slew]] ns."
    puts $f "// A D edge inside the window from setup before to hold after the clock's edge prints a"
    puts $f "// violation and makes Q unknown: the always blocks check what \$setuphold states, for"
    puts $f "// Icarus Verilog ignores timing checks.  With a negative setup, D may change up to that"
    puts $f "// long after the clock's edge and is still captured."
    puts $f "`timescale 1ns / 1ps"
    puts $f "`default_nettype none"
    puts $f "module $cell ("
    foreach p [cells::get $cell inputs] { puts $f "    input  wire $p," }
    puts $f "`ifdef USE_POWER_PINS"
    foreach p {VGND VNB VPB VPWR} { puts $f "    inout  wire $p," }
    puts $f "`endif"
    puts $f "    output wire $out"
    puts $f ");"
    puts $f [format "    specparam setup_rise = %.3f, setup_fall = %.3f, hold_rise = %.3f, hold_fall = %.3f;" \
                 [dict get $d setup rise] [dict get $d setup fall] [dict get $d hold rise] [dict get $d hold fall]]
    puts $f "    reg state;"
    puts $f "    reg notifier;"
    puts $f "    realtime clock_at, data_at;"
    puts $f "    initial begin"
    puts $f "        clock_at = -1.0e12;"
    puts $f "        data_at = -1.0e12;"
    puts $f "    end"
    puts $f "    assign $out = state;"
    puts $f "    // Capture D; a D edge less than the setup before the edge violates it"
    puts $f "    always @(posedge $clock) begin"
    puts $f "        clock_at = \$realtime;"
    puts $f "        state <= $data;"
    puts $f "        if (clock_at - data_at < ($data ? setup_rise : setup_fall)) begin"
    puts $f "            \$display(\"%m: setup violation at %0.3f ns: $data changed %0.3f ns before $clock\", clock_at, clock_at - data_at);"
    puts $f "            state <= 1'bx;"
    puts $f "            notifier = !notifier;"
    puts $f "        end"
    puts $f "    end"
    puts $f "    // A D edge after the clock's: captured within a negative setup, a"
    puts $f "    // violation inside the window (setup in its first half), else ignored"
    puts $f "    always @($data) begin"
    puts $f "        data_at = \$realtime;"
    puts $f "        if (data_at - clock_at <= -($data ? setup_rise : setup_fall))"
    puts $f "            state <= $data;"
    puts $f "        else if (data_at - clock_at < ($data ? hold_rise : hold_fall)) begin"
    puts $f "            \$display(\"%m: %s violation at %0.3f ns: $data changed %0.3f ns after $clock\","
    puts $f "                     (data_at - clock_at < (($data ? hold_rise : hold_fall) - ($data ? setup_rise : setup_fall)) / 2)"
    puts $f "                     ? \"setup\" : \"hold\", data_at, data_at - clock_at);"
    puts $f "            state <= 1'bx;"
    puts $f "            notifier = !notifier;"
    puts $f "        end"
    puts $f "    end"
    puts $f "    specify"
    puts $f [format "        (posedge %s => (%s +: %s)) = (%.3f, %.3f);" $clock $out $data [dict get $d edge rise] [dict get $d edge fall]]
    foreach edge {rise fall} sense {posedge negedge} {
        puts $f [format "        \$setuphold(posedge %s, %s %s, %.3f, %.3f, notifier);" $clock $sense $data \
                     [dict get $d setup $edge] [dict get $d hold $edge]]
    }
    puts $f "    endspecify"
    puts $f "endmodule"
    puts $f "`default_nettype wire"
    close $f
}

# Read the options
set usage "usage: tclsh char/verilog.tcl -lib LIBERTY OUTDIR \[CELL ...\]"
if {[lindex $argv 0] ne "-lib" || [llength $argv] < 3} { puts stderr $usage; exit 2 }
set libfile [lindex $argv 1]
set outdir [lindex $argv 2]
set list [lrange $argv 3 end]
if {![llength $list]} { set list [cells::names] }

# Write each model; stop at the first that fails and delete every model of
# the run
if {[catch {libread::read $libfile} lib]} { puts stderr "verilog: $lib"; exit 1 }
# Refuse a time unit other than 1ns: the models print Liberty's numbers as ns
if {[libread::attr $lib time_unit] ne "1ns"} {
    puts stderr "verilog: $libfile: time_unit is '[libread::attr $lib time_unit]', not 1ns"
    exit 1
}
file mkdir $outdir
set written {}
foreach c $list {
    lappend written [file join $outdir $c.v]
    if {[catch {
        if {[cells::known $c] && [cells::sequential $c]} { write_flop $c $outdir $lib } else { write_model $c $outdir $lib }
    } message]} {
        file delete {*}$written
        puts stderr "verilog: $message"
        exit 1
    }
    puts "verilog: $c"
}
