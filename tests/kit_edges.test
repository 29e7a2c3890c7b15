# Kit edge tests

source [file join [file dirname [file normalize [info script]]] lib harness.tcl]

# Run studies/seam/kit_edges.py, which measures the kit's cells at their
# edges against part 2 of the rule table: it passes on the table as
# committed, fails (exit 1) on a table whose kit.gate_edge is 0.005 um off
# either way or whose NPC band reaches 0.005 um past what every kit edge
# NPC covers, and fails (exit 2) on a missing GDS

proc kit_edges {args} {
    agtest::pdk_root
    agtest::run [agtest::python] [agtest::path studies seam kit_edges.py] {*}$args
}
# A copy of the rule table with one entry's number replaced.
proc table_with {name value} {
    set f [open [agtest::path rules sky130.tcl]]
    set text [read $f]
    close $f
    set n [regsub -line -all "^(\\s+[string map {. \\.} $name]\\s+)\\S+\$" $text "\\1$value" out]
    if {$n != 1} { error "rule $name found $n times in the table" }
    set path [file join [agtest::tmpdir rules] sky130.tcl]
    set f [open $path w]
    puts -nonewline $f $out
    close $f
    return $path
}

test kit_edges-1.1 {the committed table agrees with the kit} -body {
    lassign [kit_edges] code out
    list $code [regexp {DIFFERS} $out]
} -result {0 0}

test kit_edges-1.2 {kit.gate_edge 0.005 um over the kit's figure fails} -body {
    lassign [kit_edges --rules [table_with kit.gate_edge 0.4]] code out
    list $code [regexp {kit.gate_edge .*DIFFERS} $out]
} -result {1 1}

test kit_edges-1.3 {kit.gate_edge 0.005 um under the kit's figure fails} -body {
    lassign [kit_edges --rules [table_with kit.gate_edge 0.39]] code out
    list $code [regexp {kit.gate_edge .*DIFFERS} $out]
} -result {1 1}

test kit_edges-1.4 {an NPC band starting 0.005 um below what every kit edge NPC covers fails} -body {
    lassign [kit_edges --rules [table_with kit.npc_y0 0.97]] code out
    list $code [regexp {kit.npc_y0 .*DIFFERS} $out]
} -result {1 1}

test kit_edges-1.5 {an NPC band ending 0.005 um above what every kit edge NPC covers fails} -body {
    lassign [kit_edges --rules [table_with kit.npc_y1 1.35]] code out
    list $code [regexp {kit.npc_y1 .*DIFFERS} $out]
} -result {1 1}

test kit_edges-1.6 {a missing kit GDS fails} -body {
    lassign [kit_edges --gds [file join [agtest::tmpdir none] missing.gds]] code out
    set code
} -result 2

agtest::finish
