# CDL writer tests

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]

# Run scripts/xschem_cdl.sh in two copies of the repository at different
# absolute paths: both must write the same bytes (design review DR-3), and
# a missing or a truncated schematic must make it fail.  Each run has a
# temporary HOME holding .xschem.

set script_rel scripts/xschem_cdl.sh

proc need_script {} {
    global script_rel
    set s [agtest::path {*}[file split $script_rel]]
    if {![file isfile $s]} {
        error "$script_rel is missing: there is nothing to build the CDL with"
    }
    return $s
}

# A copy of what the script needs (cells/, scripts/) under a new folder at
# the relative path REL; returns the copy's root.
proc copy_repo {rel} {
    need_script
    set root [file join [agtest::tmpdir repo] {*}[file split $rel]]
    file mkdir $root
    foreach d {cells scripts} {
        file copy [agtest::path $d] [file join $root $d]
    }
    return $root
}

# Run the script in a copy: {exitcode output}.
proc run_script {root name outdir} {
    global script_rel
    agtest::need_tool xschem
    agtest::need_tool bash
    agtest::pdk_root
    # xschem wants $HOME/.xschem; HOME is this file's temporary one.
    file mkdir [file join $::env(HOME) .xschem]
    file mkdir $outdir
    set here [pwd]
    cd $root
    set r [agtest::run bash $script_rel $name $outdir < /dev/null]
    cd $here
    return $r
}

proc read_bytes {path} {
    set f [open $path rb]
    set b [read $f]
    close $f
    return $b
}

# The CDL of ag_inv_1 built in two copies; built once.
set builds {}
proc two_builds {} {
    global builds
    if {[llength $builds]} { return $builds }
    set out {}
    foreach rel {a/agtrip bb/some/where/else/agtrip-copy} {
        set root [copy_repo $rel]
        set od [file join [agtest::tmpdir out] cdl]
        lassign [run_script $root ag_inv_1 $od] code log
        set cdl [file join $od ag_inv_1.cdl]
        if {$code != 0 || ![file isfile $cdl]} {
            error "$::script_rel ag_inv_1 in $root exited $code, wrote [expr {[file isfile $cdl] ? {} : {no }}]$cdl:\n$log"
        }
        lappend out $root $cdl
    }
    set builds $out
    return $out
}

test cdl-0.1 "$script_rel exists" -body {
    file isfile [need_script]
} -result 1

test cdl-0.2 {the schematic cells/ag_inv_1/ag_inv_1.sch exists} -body {
    file isfile [agtest::need_file [agtest::path cells ag_inv_1 ag_inv_1.sch] "the schematic"]
} -result 1

test cdl-1.1 {two copies at different paths give byte-identical CDL} -body {
    lassign [two_builds] ra ca rb cb
    expr {[read_bytes $ca] eq [read_bytes $cb]}
} -result 1

test cdl-1.2 {the CDL names no absolute path and starts from the relative schematic path} -body {
    lassign [two_builds] ra ca rb cb
    set text [read_bytes $ca]
    set first [lindex [split $text \n] 0]
    list [expr {[string first $ra $text] < 0}] [expr {[string first [agtest::path] $text] < 0}] \
        [string match {*cells/ag_inv_1/ag_inv_1.sch} [string trim $first]] \
        [string match {/*} [lindex $first end]]
} -result {1 1 1 0}

test cdl-1.3 {the CDL has .subckt ag_inv_1 with the kit's port order} -body {
    lassign [two_builds] ra ca rb cb
    regexp -line -inline {^\.subckt ag_inv_1 .*$} [read_bytes $ca]
} -result {{.subckt ag_inv_1 A VGND VNB VPB VPWR Y}}

test cdl-2.1 {a missing schematic fails with a non-zero exit} -body {
    set root [copy_repo c/agtrip]
    set od [agtest::tmpdir out]
    lassign [run_script $root ag_no_such_cell $od] code log
    list [expr {$code != 0}] [file exists [file join $od ag_no_such_cell.cdl]]
} -result {1 0}

test cdl-2.2 {a truncated schematic (tests/cases/ag_trunc.sch) fails with a non-zero exit} -body {
    set root [copy_repo d/agtrip]
    file mkdir [file join $root cells ag_trunc]
    file copy [agtest::path tests cases ag_trunc.sch] [file join $root cells ag_trunc ag_trunc.sch]
    set od [agtest::tmpdir out]
    lassign [run_script $root ag_trunc $od] code log
    expr {$code != 0}
} -result 1

agtest::finish
