# Magic stand-ins

# Stand-ins for the Magic commands that layout/*.tcl calls, so
# the ag procs run in a plain tclsh.  Each call is recorded in
# ::magicstub::calls as {COMMAND ARG ...}; `box` keeps the current box and
# `paint LAYER` records {paint LAYER X0 Y0 X1 Y1} in internal units.

namespace eval magicstub {
    variable calls {}
    variable boxv {0 0 0 0}

    proc reset {} {
        variable calls
        variable boxv
        set calls {}
        set boxv {0 0 0 0}
    }

    # The painted rectangles of a layer: {{x0 y0 x1 y1} ...}, internal units.
    proc painted {layer} {
        variable calls
        set out {}
        foreach c $calls {
            if {[lindex $c 0] eq "paint" && [lindex $c 1] eq $layer} {
                lappend out [lrange $c 2 end]
            }
        }
        return $out
    }
}

proc box {args} {
    lappend ::magicstub::calls [list box {*}$args]
    if {[llength $args] == 4} { set ::magicstub::boxv $args }
    return ""
}
proc paint {layer} {
    lappend ::magicstub::calls [list paint $layer {*}$::magicstub::boxv]
    return ""
}
foreach _cmd {property label port load select snap drc cellname save gds lef
              delete findlabel erase quit} {
    proc $_cmd {args} [format {lappend ::magicstub::calls [list %s {*}$args]; return ""} $_cmd]
}
unset _cmd
