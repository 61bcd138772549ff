# ----------------------------------------------------------------------------
# build.tcl    Draws the mixer cells and writes their GDS
# ----------------------------------------------------------------------------
# Magic runs in the output folder. LAYOUT_CELLS lists the cells to draw, in
# order, so one block can be built alone while it is drawn.
set script_dir [file normalize [file dirname [info script]]]
source $script_dir/common.tcl

set cells {mixer_gm mixer_quad mixer_fold mixer_cmfb mixer_bias mixer_core mixer}
if {[info exists env(LAYOUT_CELLS)] && $env(LAYOUT_CELLS) ne ""} {
    set cells $env(LAYOUT_CELLS)
}

# a script error must fail the build, and Magic alone would exit 0
foreach cell $cells {
    if {[catch {source $script_dir/$cell.tcl} message]} {
        puts stderr "build.tcl: $cell: $message"
        exit 1
    }
    finish_cell $cell
}

# One GDS a session, of the last cell with all below it. Magic drops the pSD
# of a resistor cell that it has written once already, so a second write in
# the same session would lose it.
set top [lindex $cells end]
load $top -silent
gds write $top
exit 0
