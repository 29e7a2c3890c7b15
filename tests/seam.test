# Seam study checks

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]

proc maskcheck {args} {
    agtest::run [agtest::python] [agtest::path studies seam maskcheck.py] {*}$args
}

# Write the GDS cases of tests/cases/seam/gen_cases.py into a temporary
# folder; return dict NAME -> {rule expect file}
set cases {}
proc cases {} {
    global cases
    if {[dict size $cases]} { return $cases }
    set dir [agtest::tmpdir cases]
    lassign [agtest::run [agtest::python] [agtest::path tests cases seam gen_cases.py] $dir] code out
    if {$code != 0} { error "gen_cases.py exited $code:\n$out" }
    foreach line [split $out \n] {
        if {[llength $line] != 4} { error "gen_cases.py: cannot parse '$line'" }
        lassign $line name rule expect file
        dict set cases $name [list $rule $expect $file]
    }
    return $cases
}
proc case {name} {
    set c [cases]
    if {![dict exists $c $name]} { error "no generated case '$name'" }
    return [dict get $c $name]
}

# Run maskcheck on case NAME; return {exit status, markers of the case's
# rule, markers of all rules}.
proc judge {name} {
    lassign [case $name] rule expect file
    lassign [maskcheck $file] code out
    set n -1
    set all 0
    set seen_total 0
    foreach line [split $out \n] {
        if {[regexp {^(\S+) [0-9.]+ (\d+)$} $line -> r k]} {
            if {$r eq $rule} { set n $k }
            incr all $k
        }
        if {[regexp {^maskcheck: (\d+) markers$} $line -> t]} {
            set seen_total 1
            if {$t != $all} { error "maskcheck's total $t is not the sum $all:\n$out" }
        }
    }
    if {!$seen_total} { error "maskcheck printed no total:\n$out" }
    if {$n < 0} { error "maskcheck printed no line for $rule:\n$out" }
    return [list $code $n $all]
}

# maskcheck: implant and NPC mask distances that neither deck states
test seam-0.1 {the generator writes every limit case} -body {
    set names [dict keys [cases]]
    set missing {}
    foreach r {lvtn.3a lvtn.4b lvtn.9 hvtp.4 licon.15} {
        foreach t {at past} {
            if {"${r}_$t" ni $names} { lappend missing ${r}_$t }
        }
    }
    set missing
} -result {}

# Judge each limit: exactly at it clean (exit 0, no marker at all), 0.005 um
# past it flagged by that rule (exit 1)
set i 0
foreach rule {lvtn.3a lvtn.4b lvtn.9 hvtp.4 licon.15} {
    incr i
    test seam-1.$i.at "$rule exactly at the rule table's limit is clean" -body {
        lassign [judge ${rule}_at] code n all
        list $code $all
    } -result {0 0}
    test seam-1.$i.past "$rule 0.005 um past the limit is flagged" -body {
        lassign [judge ${rule}_past] code n all
        list $code [expr {$n > 0}]
    } -result {1 1}
}

# Flag distance zero, overlap, straddling, corners and a missing mask
set i 0
foreach name {lvtn.9_touch lvtn.9_overlap lvtn.3a_touch lvtn.4b_straddle lvtn.9_corner
              licon.15_no_npc} {
    incr i
    test seam-1.x$i "$name is flagged" -body {
        lassign [judge $name] code n all
        list $code [expr {$n > 0}]
    } -result {1 1}
}

# Leave alone what a rule does not concern
test seam-1.y1 {hvtp.4 does not concern an nfet gate (outside nwell)} -body {
    lassign [judge hvtp.4_nfet] code n all
    list $code $all
} -result {0 0}
test seam-1.y2 {licon.15 does not concern a diffusion contact outside NPC} -body {
    lassign [judge licon.15_diff] code n all
    list $code $all
} -result {0 0}

# Fail on inputs the checker cannot judge (exit 2), never pass
test seam-2.1 {a missing input GDS fails} -body {
    lassign [case missing] rule expect file
    lassign [maskcheck $file] code out
    list $code [string match "*error*missing*" $out]
} -result {2 1}
test seam-2.2 {a file that is not GDS fails} -body {
    lassign [case not_gds] rule expect file
    lassign [maskcheck $file] code out
    list $code [string match "*error*not a GDS*" $out]
} -result {2 1}
test seam-2.3 {a truncated GDS fails} -body {
    lassign [case truncated] rule expect file
    lassign [maskcheck $file] code out
    list $code [string match "*error*" $out]
} -result {2 1}
test seam-2.4 {a rule missing from the rule table fails, never defaults} -body {
    set src [agtest::path rules sky130.tcl]
    set f [open $src r]
    set text [read $f]
    close $f
    set out {}
    set dropped 0
    foreach line [split $text \n] {
        if {[regexp {^\s*lvtn\.3a\s} $line]} { incr dropped; continue }
        lappend out $line
    }
    if {$dropped != 1} { error "rules/sky130.tcl: expected one lvtn.3a line, found $dropped" }
    set copy [file join [agtest::tmpdir rules] sky130.tcl]
    set f [open $copy w]
    puts -nonewline $f [join $out \n]
    close $f
    lassign [case lvtn.9_at] rule expect file
    lassign [maskcheck --rules $copy $file] code msg
    list $code [string match "*lvtn.3a*" $msg]
} -result {2 1}

# DR-1 (design review finding DR-1): build ag_inv_1 from its script and put
# it beside tapvpwrvgnd_1 in the checkerboards about VPWR (row 0: kit | ag;
# row 1 mirrored: ag | kit), both orders and flips; the kit's deck must flag
# the band-free copy (hvtp.1, hvtp.2) and pass the banded cell
proc build_gds {cell} {
    set magic [agtest::need_tool magic]
    set rc [file join [agtest::pdk_root] sky130A libs.tech magic sky130A.magicrc]
    agtest::need_file $rc "the kit's magicrc"
    set out [agtest::tmpdir build]
    set here [pwd]
    cd $out
    lassign [agtest::run $magic -dnull -noconsole -rcfile $rc \
                 [agtest::path cells $cell $cell.tcl] $out < /dev/null] code log
    cd $here
    set gds [file join $out gds $cell.gds]
    if {$code != 0 || ![file exists $gds]} {
        error "magic on cells/$cell/$cell.tcl exited $code and wrote no GDS:\n[string range $log end-2000 end]"
    }
    return $gds
}
test seam-3.1 {DR-1: the deck flags the band-free checkerboard and passes the banded one} -body {
    agtest::need_tool klayout
    set gds [build_gds ag_inv_1]
    set dir [agtest::tmpdir dr1]
    lassign [agtest::run [agtest::python] [agtest::path studies seam seam.py] dr1 $gds tapvpwrvgnd_1 $dir] code out
    if {$code != 0} { error "seam.py dr1 exited $code:\n$out" }
    set got {}
    foreach label {banded bandfree} {
        if {![regexp -line "^$label arrays (\\d+) vpwr (\\d+) vpwr_flagged (\\d+) markers (\\d+)(.*)$" \
                  $out -> n nv nf nm rest]} {
            error "seam.py dr1 printed no '$label' line:\n$out"
        }
        puts "  $label: $n arrays, $nv about VPWR, $nf of them flagged by hvtp.1/hvtp.2; $nm markers:$rest"
        lappend got $label [expr {$nv > 0}] [expr {$nf == $nv}] [expr {$nm > 0}]
    }
    set got
} -result {banded 1 0 0 bandfree 1 1 1}

agtest::finish
