# Committed views from a build

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]

# Run scripts/update.sh in a copy of the tree whose build/ holds the
# committed views: intact, it copies them; with one view garbled, it copies
# nothing

set cells {ag_inv_1 ag_nand2_1 ag_xor2_1}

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

# A copy of char/, scripts/ and the committed views, with build/ holding
# the same views and lib/ a marker file in each view folder's place, so a
# copy shows; returns the copy's root
proc tree {} {
    global cells
    set root [agtest::tmpdir tree]
    foreach d {char scripts} { file copy [agtest::path $d] [file join $root $d] }
    file mkdir [file join $root build]
    foreach d {lib cdl lef} {
        file copy [agtest::path $d] [file join $root build $d]
        file mkdir [file join $root $d]
        write_text [file join $root $d marker] old
    }
    file mkdir [file join $root verilog]
    write_text [file join $root verilog marker] old
    return $root
}

# Run the script in a copy: {exitcode output views-copied}
proc update {root} {
    global cells
    lassign [agtest::run bash [file join $root scripts update.sh] build {*}$cells] code log
    set copied [llength [glob -nocomplain -directory $root -types f "{lib,cdl,lef,verilog}/ag_*"]]
    return [list $code $log $copied]
}

puts "update: the committed views through scripts/update.sh"

test update-1.1 {intact views are copied: two Liberty files and three CDL, LEF and Verilog files} -body {
    set root [tree]
    lassign [update $root] code log copied
    puts "update: $log"
    list $code $copied [expr {[read_text [file join $root lib ag_ss_025C_0v50.lib]] eq [read_text [agtest::path lib ag_ss_025C_0v50.lib]]}] \
        [expr {[read_text [file join $root verilog ag_inv_1.v]] eq [read_text [agtest::path verilog ag_inv_1.v]]}]
} -result {0 11 1 1}

test update-1.2 {a Liberty cut short copies nothing, and says which file} -body {
    set root [tree]
    set lib [file join $root build lib ag_tt_025C_0v50.lib]
    set text [read_text $lib]
    write_text $lib [string range $text 0 [expr {[string length $text] / 2}]]
    lassign [update $root] code log copied
    list $code $copied [regexp {ag_tt_025C_0v50.lib does not read back; nothing copied} $log]
} -result {1 0 1}

test update-1.3 {a LEF with no END LIBRARY copies nothing} -body {
    set root [tree]
    set lef [file join $root build lef ag_nand2_1.lef]
    regsub {END LIBRARY\s*$} [read_text $lef] {} text
    write_text $lef $text
    lassign [update $root] code log copied
    list $code $copied [regexp {ag_nand2_1.lef is cut short} $log]
} -result {1 0 1}

test update-1.4 {a missing CDL copies nothing} -body {
    set root [tree]
    file delete [file join $root build cdl ag_xor2_1.cdl]
    lassign [update $root] code log copied
    list $code $copied [regexp {ag_xor2_1.cdl has no .subckt ag_xor2_1} $log]
} -result {1 0 1}

test update-1.5 {no Liberty in the build copies nothing} -body {
    set root [tree]
    file delete -force [file join $root build lib]
    lassign [update $root] code log copied
    list $code $copied [regexp {no Liberty in build/lib} $log]
} -result {1 0 1}

agtest::finish
