# Cell functions

# Each cell's function, pins and port order, for the view writers
# (char/verilog.tcl now; the Liberty writer later).  The port order is the
# kit's: inputs, VGND VNB VPB VPWR, outputs.

namespace eval cells {
    variable C
    array set C {
        ag_inv_1   {inputs {A}   outputs {Y} function {Y {!A}}        kit sky130_fd_sc_hd__inv_1}
        ag_nand2_1 {inputs {A B} outputs {Y} function {Y {!(A&B)}}    kit sky130_fd_sc_hd__nand2_1}
        ag_xor2_1  {inputs {A B} outputs {X} function {X {(A^B)}}     kit sky130_fd_sc_hd__xor2_1}
    }
    variable supplies {VGND VNB VPB VPWR}

    proc names {} { variable C; return [lsort [array names C]] }
    proc get {cell key} {
        variable C
        if {![info exists C($cell)]} { error "cells: unknown cell '$cell'" }
        set d $C($cell)
        if {![dict exists $d $key]} { error "cells: cell '$cell' has no '$key'" }
        return [dict get $d $key]
    }
    proc ports {cell} {
        variable supplies
        return [concat [get $cell inputs] $supplies [get $cell outputs]]
    }
}
