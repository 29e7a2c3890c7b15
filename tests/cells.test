# Cell script tests

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]

# Run each cell's layout script on a copy of the tree whose rule table
# carries other finger counts: a count outside the script's range is
# refused, and scripts/corners.sh draws every corner of each range.  The
# drawings' DRC is signoff's (signoff/corners.toml); here only the
# script's own steps are tested: the draws, and how it reads a signoff run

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

# A copy of rules/, layout/, cells/ and scripts/, in which
# scripts/corners.sh draws into the copy's build/; returns its root
proc corners_tree {} {
    set root [agtest::tmpdir corners]
    foreach d {rules layout cells scripts} {
        file copy [agtest::path $d] [file join $root $d]
    }
    return $root
}

# Run scripts/corners.sh of a tree: {exitcode output}
proc corners {root args} {
    agtest::need_tool magic
    magic_rc
    agtest::run bash [file join $root scripts corners.sh] {*}$args < /dev/null
}

# Replace one exact piece of a file's text, which must be there once
proc edit {path old new} {
    set f [open $path r]
    set text [read $f]
    close $f
    set at [string first $old $text]
    if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} {
        error "'$old' is not in $path once"
    }
    set f [open $path w]
    puts -nonewline $f [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    close $f
}

# The finger counts that the copied rule table of a drawn cell holds
proc drawn_sizes {root variant cell keys} {
    set table [file join $root build corners $variant source $cell rules sky130.tcl]
    set i [interp create]
    $i eval [list source $table]
    set sizes {}
    foreach key $keys { lappend sizes $key [$i eval [list rules::get size.$cell.$key]] }
    interp delete $i
    return $sizes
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

# --- the corners of each range, drawn by scripts/corners.sh ----------------

set tree [corners_tree]
set variants {}
test cells-2.0 "scripts/corners.sh lists eight variants" -body {
    lassign [corners $tree list] code out
    set variants [split [string trim $out] \n]
    list $code [llength $variants]
} -result {0 8}

# Each variant draws each cell once: a line for each, and its GDS and LEF
set printed {}
foreach variant $variants {
    test cells-2.$variant "scripts/corners.sh draws $variant: three cells, a line, a GDS and a LEF each" -body {
        puts "cells: drawing $variant"
        lassign [corners $tree draw $variant] code out
        if {$code != 0} { error "draw $variant exited $code:\n$out" }
        append printed $out\n
        set missing {}
        foreach cell {ag_inv_1 ag_nand2_1 ag_xor2_1} {
            foreach view [list gds/$cell.gds lef/$cell.lef] {
                set path [file join $tree build corners $variant $view]
                if {![file exists $path] || [file size $path] == 0} { lappend missing $view }
            }
        }
        list [regexp -all -line "^corners: $variant: ag_\\w+ at .* drawn$" $out] $missing
    } -result {3 {}}
}

# Every corner of each range is in some variant's copied rule table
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
    test cells-3.$cell.[join [dict values $sizes] -] "$cell at $sizes is drawn in some variant" -body {
        set found {}
        foreach variant $variants {
            if {![file exists [file join $tree build corners $variant gds $cell.gds]]} { continue }
            if {[drawn_sizes $tree $variant $cell [dict keys $sizes]] eq $sizes} { lappend found $variant }
        }
        if {![llength $found]} { error "no variant drew $cell at $sizes" }
        regexp -line "^corners: [lindex $found 0]: $cell at [join [lmap {k v} $sizes {string cat $k = $v}] { }] drawn$" $printed
    } -result 1
}

# --- draws that must fail --------------------------------------------------

test cells-4.1 "a cell script that stops before writing fails the draw, with no line for it" -body {
    set root [corners_tree]
    edit [file join $root cells ag_nand2_1 ag_nand2_1.tcl] {ag::write [lindex $argv end]} {}
    lassign [corners $root draw corner1] code out
    list [expr {$code != 0}] [regexp {ag_nand2_1 at nn=1,np=1: the layout script did not finish} $out] \
        [regexp {ag_nand2_1 at .* drawn} $out]
} -result {1 1 0}

test cells-4.2 "a writer that prints its line but writes no GDS fails the draw, even over an old GDS" -body {
    set root [corners_tree]
    lassign [corners $root draw corner2] code out
    if {$code != 0} { error "the first draw failed:\n$out" }
    edit [file join $root layout write.tcl] {gds write $cell} {}
    lassign [corners $root draw corner2] code out
    list [expr {$code != 0}] [regexp {ag_inv_1 at nn=1,np=4: Magic wrote no GDS} $out]
} -result {1 1}

test cells-4.3 "a rule table without one of the sizes fails the draw" -body {
    set root [corners_tree]
    set table [file join $root rules sky130.tcl]
    set f [open $table r]
    set text [read $f]
    close $f
    if {[regsub -line {^\s*size\.ag_xor2_1\.np_out\s.*\n} $text {} text] != 1} { error "no size.ag_xor2_1.np_out" }
    set f [open $table w]
    puts -nonewline $f $text
    close $f
    lassign [corners $root draw corner3] code out
    list [expr {$code != 0}] [regexp {the rule table has no single size.ag_xor2_1.np_out} $out]
} -result {1 1}

test cells-4.4 "an unknown variant fails the draw" -body {
    lassign [corners $tree draw corner9] code out
    list [expr {$code != 0}] [regexp {no variant 'corner9'} $out]
} -result {1 1}

test cells-4.5 "a PDK_ROOT without the kit fails the draw" -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [agtest::tmpdir nokit]
    try {
        lassign [agtest::run bash [file join $tree scripts corners.sh] draw corner1 < /dev/null] code out
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    list [expr {$code != 0}] [regexp {no sky130A.magicrc under PDK_ROOT} $out]
} -result {1 1}

# --- reading a signoff run -------------------------------------------------

# The printed lines and report.json of `bash scripts/corners.sh check
# corner8`, and copies of them with one piece of text replaced
set cases [agtest::path tests fixtures corners]
proc verdict_of {out json} {
    agtest::run bash [agtest::path scripts corners.sh] verdict corners-corner8 $out $json < /dev/null
}
proc case_with {name pairs} {
    set dir [agtest::tmpdir case]
    set path [file join $dir [file tail $name]]
    file copy $name $path
    foreach {old new} $pairs { edit $path $old $new }
    return $path
}
set out [file join $cases signoff.out]
set json [file join $cases report.json]
set xor_item "\"name\": \"ag_xor2_1\",\n     \"status\": \"pass\",\n     \"text\": \"no violation\""
set inv_item "\"name\": \"ag_inv_1\",\n     \"status\": \"pass\",\n     \"text\": \"no violation\""

test cells-5.1 "the run of the committed case passes" -body {
    lassign [verdict_of $out $json] code text
    list $code [string trim $text]
} -result {0 {corners: corners-corner8: drc passed on ag_inv_1 ag_nand2_1 ag_xor2_1}}

test cells-5.2 "the drc items in another order pass" -body {
    set x [case_with $json [list $inv_item @inv@ $xor_item $inv_item]]
    set x [case_with $x [list @inv@ $xor_item]]
    lindex [verdict_of $out $x] 0
} -result 0

foreach {name what file pairs says} [list \
    5.3 "a drc violation on one cell" json \
        [list $xor_item [string map {"\"pass\"" "\"fail\"" "no violation" "KLayout: 1 of 'poly.2'"} $xor_item]] \
        {drc is fail on ag_xor2_1: KLayout: 1 of 'poly.2'} \
    5.4 "drc failed with its items passed" json \
        [list "\"status\": \"pass\",\n   \"seconds\"" "\"status\": \"fail\",\n   \"seconds\""] {drc is fail$} \
    5.5 "a report verdict other than PARTIAL" json \
        [list {"verdict": "PARTIAL"} {"verdict": "FAIL"}] {verdict is FAIL} \
    5.6 "a last line of SIGNOFF FAIL" out \
        [list "SIGNOFF PARTIAL corners-corner8 (not signed off): 1 passed;" "SIGNOFF FAIL corners-corner8 (not signed off): 0 passed; failed: drc;"] \
        {last line is not SIGNOFF PARTIAL} \
    5.7 "a last line of another variant's run" out \
        [list "SIGNOFF PARTIAL corners-corner8" "SIGNOFF PARTIAL corners-corner1"] {last line is not SIGNOFF PARTIAL} \
    5.8 "a report of another variant" json \
        [list {"name": "corners-corner8"} {"name": "corners-corner1"}] {the report is of corners-corner1} \
    5.9 "a cell missing from the drc items" json \
        [list ",\n    \{\n     $xor_item\n    \}" ""] {drc judged ag_inv_1 ag_nand2_1, not} \
    5.10 "a GDS from outside the variant" json \
        [list "build/corners/corner8/gds/ag_nand2_1.gds" "build/gds/ag_nand2_1.gds"] \
        {build/corners/corner8/gds/ag_nand2_1.gds is not among} \
    5.11 "a report without the drc check" json \
        [list "\"drc\": \{" "\"lvs\": \{"] {no 'drc'} \
    5.12 "a garbled report" json \
        [list {"verdict": "PARTIAL",} {"verdict": PARTIAL,}] {not readable as JSON} \
] {
    test cells-$name "the run fails on $what" -body {
        if {$file eq "json"} {
            lassign [verdict_of $out [case_with $json $pairs]] code text
        } else {
            lassign [verdict_of [case_with $out $pairs] $json] code text
        }
        list [expr {$code != 0}] [regexp -line -- $says $text] [regexp {drc passed} $text]
    } -result {1 1 0}
}

test cells-5.13 "the run fails on a report cut short" -body {
    set cut [file join [agtest::tmpdir cut] report.json]
    set f [open $json r]
    set text [read $f]
    close $f
    set f [open $cut w]
    puts -nonewline $f [string range $text 0 [expr {[string length $text] / 2}]]
    close $f
    lassign [verdict_of $out $cut] code text
    list [expr {$code != 0}] [regexp {not readable as JSON} $text]
} -result {1 1}

test cells-5.14 "the run fails with no report" -body {
    lassign [verdict_of $out [file join [agtest::tmpdir none] report.json]] code text
    list [expr {$code != 0}] [regexp {no report} $text]
} -result {1 1}

test cells-5.15 "the run fails on empty printed lines" -body {
    set empty [file join [agtest::tmpdir empty] signoff.out]
    close [open $empty w]
    lassign [verdict_of $empty $json] code text
    list [expr {$code != 0}] [regexp {no signoff output} $text]
} -result {1 1}

test cells-6.1 "the check fails when signoff is not on PATH" -body {
    set saved $::env(PATH)
    set ::env(PATH) /usr/bin:/bin
    try {
        lassign [agtest::run /bin/bash [file join $tree scripts corners.sh] check corner1 < /dev/null] code text
    } finally {
        set ::env(PATH) $saved
    }
    list [expr {$code != 0}] [regexp {signoff not found} $text]
} -result {1 1}

test cells-6.2 "the check fails on a variant not drawn" -body {
    set root [corners_tree]
    lassign [corners $root check corner1] code text
    list [expr {$code != 0}] [regexp {corner1 is not drawn} $text]
} -result {1 1}

agtest::finish
