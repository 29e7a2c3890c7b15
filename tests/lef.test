# LEF pin access tests

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]
source [agtest::path tests lib lefcheck.tcl]

# Write every cell's LEF afresh from its layout script into a temporary
# folder and check its pins against the kit's li1 track grid
# (tests/lib/lefcheck.tcl); then the reader on cases that must fail

# The cells that have a layout script cells/NAME/NAME.tcl.
set cells {}
foreach d [lsort [glob -nocomplain -type d [agtest::path cells *]]] {
    set name [file tail $d]
    if {[file exists [file join $d $name.tcl]]} { lappend cells $name }
}

# Run a cell's layout script in Magic into a new temporary folder; return
# the path of its LEF.
set built [dict create]
proc build_lef {cell} {
    global built
    if {[dict exists $built $cell]} { return [dict get $built $cell] }
    set magic [agtest::need_tool magic]
    set rc [file join [agtest::pdk_root] sky130A libs.tech magic sky130A.magicrc]
    agtest::need_file $rc "the kit's magicrc"
    set out [agtest::tmpdir build]
    set here [pwd]
    cd $out
    lassign [agtest::run $magic -dnull -noconsole -rcfile $rc \
                 [agtest::path cells $cell $cell.tcl] $out < /dev/null] code log
    cd $here
    set lef [file join $out lef $cell.lef]
    if {$code != 0 || ![file exists $lef]} {
        error "magic on cells/$cell/$cell.tcl exited $code and wrote no LEF:\n[string range $log end-2000 end]"
    }
    dict set built $cell $lef
    return $lef
}

test lef-0.1 {there is at least one cell with a layout script} -body {
    expr {[llength $cells] > 0}
} -result 1

foreach cell $cells {
    test lef-1.$cell "$cell: the layout script writes a LEF" -body {
        file size [build_lef $cell]
    } -match regexp -result {^[1-9][0-9]*$}

    test lef-3.$cell "$cell: each signal pin's li1 covers a track crossing" -body {
        set m [dict get [lefcheck::parse [build_lef $cell]] $cell]
        set out {}
        dict for {pname p} [dict get $m pins] {
            if {![lefcheck::is_signal $p]} { continue }
            set x [lefcheck::pin_crossings $p]
            lappend out $pname [expr {[llength $x] > 0}]
        }
        list [expr {[llength $out] > 0}] [lefcheck::check [build_lef $cell]] \
            [lsearch -all -inline -exact $out 0]
    } -result {1 {} {}}
}

# The kit's sky130_fd_sc_hd__inv_1 as the cells' model: its symmetry and
# the pins it marks as abutment shapes
proc symmetry_and_shapes {path cell} {
    set m [dict get [lefcheck::parse $path] $cell]
    set shapes {}
    dict for {pname p} [dict get $m pins] {
        if {[dict get $p shape] ne ""} { lappend shapes $pname [dict get $p shape] }
    }
    list [dict get $m symmetry] [lsort -stride 2 $shapes]
}
set kit_lef [file join [agtest::pdk_root] sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]

test lef-2.0 {the kit's inverter has SYMMETRY X Y R90 and its rails SHAPE ABUTMENT} -body {
    symmetry_and_shapes [agtest::need_file $kit_lef "the kit's LEF"] sky130_fd_sc_hd__inv_1
} -result {{X Y R90} {VGND ABUTMENT VPWR ABUTMENT}}

foreach cell $cells {
    test lef-2.$cell "$cell: SYMMETRY and the rails' SHAPE ABUTMENT as the kit's inverter" -body {
        symmetry_and_shapes [build_lef $cell] $cell
    } -result {{X Y R90} {VGND ABUTMENT VPWR ABUTMENT}}
}

# Check the committed LEF views (lef/*.lef) the same way
foreach lef [lsort [glob -nocomplain [agtest::path lef *.lef]]] {
    test lef-6.[file rootname [file tail $lef]] "committed lef/[file tail $lef] passes the check" -body {
        lefcheck::check $lef
    } -result {}
}

# Feed the reader and the check cases that must fail

proc case {name} { agtest::path tests cases $name }

test lef-4.1 {a pin whose li1 misses every crossing by 0.005 um is a problem} -body {
    lefcheck::check [case lef_off_track.lef]
} -result {{case_off_track: signal pin Y's li1 covers no track crossing}}

test lef-4.2 {the same pin 0.005 um wider reaches the crossing (0.69, 1.19)} -body {
    set f [open [case lef_off_track.lef] r]
    set text [read $f]
    close $f
    set text [string map {"RECT 0.515 1.195 0.685 2.165" "RECT 0.515 1.195 0.690 2.165"} $text]
    set path [file join [agtest::tmpdir] on_track.lef]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    list [lefcheck::check $path] \
        [lefcheck::pin_crossings [dict get [lefcheck::parse $path] case_off_track pins Y]]
} -match glob -result {{} {{0.69* 1.53*} {0.69* 1.87*}}}

test lef-4.3 {a LEF cut short fails} -body {
    lefcheck::check [case lef_truncated.lef]
} -returnCodes error -match glob -result {*file ends in PORT of PIN Y*}

test lef-4.4 {a LEF with a word for a coordinate fails} -body {
    lefcheck::check [case lef_garbled.lef]
} -returnCodes error -match glob -result {*'O.385' is not a number*}

test lef-4.5 {a pin closed by another name fails} -body {
    lefcheck::check [case lef_mismatched_end.lef]
} -returnCodes error -match glob -result {*END Y where END A was due*}

test lef-4.7 {a missing LEF fails} -body {
    lefcheck::check [file join [agtest::tmpdir] none.lef]
} -returnCodes error -match glob -result {*does not exist*}

test lef-4.8 {an empty LEF fails} -body {
    set p [file join [agtest::tmpdir] empty.lef]
    close [open $p w]
    lefcheck::check $p
} -returnCodes error -match glob -result {*no MACRO*}

test lef-4.9 {a crossing on a polygon's edge counts, one 0.005 um outside does not} -body {
    set tri {li1 polygon 0.0 0.0 0.46 0.0 0.0 0.34}
    # The hypotenuse runs through (0.23, 0.17).
    list [lefcheck::covers $tri 0.23 0.17] [lefcheck::covers $tri 0.235 0.17] \
        [lefcheck::covers $tri 0.1 0.1] [lefcheck::covers {li1 rect 0.23 0.17 0.4 0.4} 0.23 0.17]
} -result {1 0 1 1}

test lef-5.1 {the reader reads the kit's own LEF of the HD library} -body {
    set lef [agtest::need_file [file join [agtest::pdk_root] sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef] "the kit's LEF"]
    set m [lefcheck::parse $lef]
    set inv [dict get $m sky130_fd_sc_hd__inv_1]
    list [expr {[dict size $m] > 400}] [dict get $inv size] [lsort [dict keys [dict get $inv pins]]] \
        [lefcheck::check_macro nand2_1 [dict get $m sky130_fd_sc_hd__nand2_1]]
} -result {1 {1.38 2.72} {A VGND VNB VPB VPWR Y} {}}

agtest::finish
