# Cell writer

namespace eval ag {
    # Write the cell being drawn to OUTDIR/mag/NAME.mag, OUTDIR/gds/NAME.gds
    # and OUTDIR/lef/NAME.lef, then print "written: NAME", the line the
    # Makefile looks for.  Magic 8.3.629 saves the mask hints as empty
    # properties in the .mag, so only the GDS and the LEF are views of the
    # cell; the .mag is for looking at the drawing.
    proc write {outdir} {
        variable cell
        if {$cell eq ""} { error "ag: no cell started" }
        foreach d {mag gds lef} { file mkdir [file join $outdir $d] }
        select top cell
        # Write under the cell's own name: 'save PATH' would rename the cell.
        set here [pwd]
        cd [file join $outdir gds]
        gds write $cell
        cd [file join $outdir lef]
        lef write $cell
        cd [file join $outdir mag]
        save $cell
        cd $here
        puts "written: $cell"
    }
}
