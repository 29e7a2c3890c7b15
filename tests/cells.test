# Cell script tests

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]

# Run each cell's layout script on a copy of the tree whose rule table
# carries other finger counts: a count outside the script's range is
# refused, and the corners of each range draw a cell that Magic's full
# rules find clean between two of the kit's tap cells

# A copy of rules/, layout/ and cells/NAME/ with the given size.NAME.*
# values; returns the copy's root
proc copy_with {cell sizes} {
    set root [agtest::tmpdir tree]
    foreach d {rules layout} { file copy [agtest::path $d] [file join $root $d] }
    file mkdir [file join $root cells]
    file copy [agtest::path cells $cell] [file join $root cells $cell]
    set table [file join $root rules sky130.tcl]
    set f [open $table r]
    set text [read $f]
    close $f
    dict for {key value} $sizes {
        set n [regsub -line "^(\\s*size\\.$cell\\.$key\\s+)\\S+" $text "\\1$value" text]
        if {$n != 1} { error "the rule table has no size.$cell.$key" }
    }
    set f [open $table w]
    puts -nonewline $f $text
    close $f
    return $root
}

proc magic_rc {} {
    set rc [file join [agtest::pdk_root] sky130A libs.tech magic sky130A.magicrc]
    return [agtest::need_file $rc "the kit's magicrc"]
}

# Run the cell script in a copy: {exitcode log gds}
proc draw {cell sizes} {
    set magic [agtest::need_tool magic]
    set root [copy_with $cell $sizes]
    set out [file join $root build]
    set here [pwd]
    cd $root
    lassign [agtest::run $magic -dnull -noconsole -rcfile [magic_rc] \
                 [file join $root cells $cell $cell.tcl] $out < /dev/null] code log
    cd $here
    return [list $code $log [file join $out gds $cell.gds]]
}

# Place a GDS cell between two of the kit's tapvpwrvgnd_1 cells and run
# Magic's full rules; returns {count reasons width}
proc drc_in_row {cell gds} {
    set magic [agtest::need_tool magic]
    set mags [agtest::need_file [file join [agtest::pdk_root] sky130A libs.ref sky130_fd_sc_hd mag] "the kit's mag folder"]
    set dir [agtest::tmpdir drc]
    set script [file join $dir row.tcl]
    set f [open $script w]
    puts $f [list set gds $gds]
    puts $f [list set cell $cell]
    puts $f [list set mags $mags]
    puts $f {
        gds readonly true
        gds read $gds
        addpath $mags
        load $cell
        set width [lindex [property FIXED_BBOX] 2]
        load row -silent
        snap internal
        set tap [expr {round(0.46 / 0.005)}]
        foreach {x name} [list 0 sky130_fd_sc_hd__tapvpwrvgnd_1 $tap $cell [expr {$tap + $width}] sky130_fd_sc_hd__tapvpwrvgnd_1] {
            box $x 0 $x 0
            getcell $name
        }
        select top cell
        expand
        drc style drc(full)
        drc check
        drc catchup
        set reasons {}
        foreach {why boxes} [drc listall why] { lappend reasons $why }
        puts "drc-count: [drc list count total]"
        puts "drc-reasons: $reasons"
        puts "drc-width: [expr {$width * 0.005}]"
        quit -noprompt
    }
    close $f
    set here [pwd]
    cd $dir
    lassign [agtest::run $magic -dnull -noconsole -rcfile [magic_rc] $script < /dev/null] code log
    cd $here
    if {![regexp -line {^drc-count: (\d+)$} $log -> count]} {
        error "Magic printed no DRC count:\n[string range $log end-2000 end]"
    }
    regexp -line {^drc-reasons: (.*)$} $log -> reasons
    regexp -line {^drc-width: (.*)$} $log -> width
    return [list $count $reasons [format %.2f $width]]
}

# --- counts outside the range --------------------------------------------

foreach {cell key value range} {
    ag_inv_1   np      5 1..4
    ag_inv_1   nn      0 1..2
    ag_nand2_1 np      4 1..3
    ag_nand2_1 nn      3 1..2
    ag_xor2_1  np_out  0 1..3
    ag_xor2_1  np_side 1.5 1..3
} {
    test cells-1.$cell.$key.$value "$cell refuses $key = $value, outside $range, and writes no GDS" -body {
        lassign [draw $cell [dict create $key $value]] code log gds
        list [regexp -- "size.$cell.$key = $value is outside $range" $log] [file exists $gds]
    } -result {1 0}
}

# --- the corners of each range --------------------------------------------

foreach {cell sizes} {
    ag_inv_1   {nn 1 np 1}
    ag_inv_1   {nn 1 np 4}
    ag_inv_1   {nn 2 np 1}
    ag_inv_1   {nn 2 np 4}
    ag_nand2_1 {nn 1 np 1}
    ag_nand2_1 {nn 1 np 3}
    ag_nand2_1 {nn 2 np 1}
    ag_nand2_1 {nn 2 np 3}
    ag_xor2_1  {np_mid 1 np_side 1 np_out 1}
    ag_xor2_1  {np_mid 3 np_side 1 np_out 1}
    ag_xor2_1  {np_mid 1 np_side 3 np_out 1}
    ag_xor2_1  {np_mid 1 np_side 1 np_out 3}
    ag_xor2_1  {np_mid 3 np_side 3 np_out 1}
    ag_xor2_1  {np_mid 3 np_side 1 np_out 3}
    ag_xor2_1  {np_mid 1 np_side 3 np_out 3}
    ag_xor2_1  {np_mid 3 np_side 3 np_out 3}
} {
    test cells-2.$cell.[join [dict values $sizes] -] "$cell at $sizes draws a cell clean in Magic's full rules between taps" -body {
        puts "cells: drawing $cell at $sizes"
        lassign [draw $cell $sizes] code log gds
        if {![file exists $gds]} { error "no GDS:\n[string range $log end-2000 end]" }
        lassign [drc_in_row $cell $gds] count reasons width
        puts "cells: $cell at $sizes is $width um wide, $count DRC errors"
        list $count $reasons
    } -result {0 {}}
}

agtest::finish
