# ----------------------------------------------------------------------------
# build.tcl    Draws the mixer cells and writes their GDS
# ----------------------------------------------------------------------------
# Magic runs in the output folder; the cell list and the script folder come
# from the environment, so one block can be built alone while it is drawn.
set script_dir [file normalize [file dirname [info script]]]
source $script_dir/common.tcl

set cells {mixer_gm mixer_quad mixer_fold mixer_cmfb mixer_bias mixer_core mixer}
if {[info exists env(LAYOUT_CELLS)] && $env(LAYOUT_CELLS) ne ""} {
    set cells $env(LAYOUT_CELLS)
}

foreach cell $cells {
    source $script_dir/$cell.tcl
    finish_cell $cell
}

# every cell, with the generated devices, in its own GDS
foreach cell $cells {
    load $cell -silent
    gds write $cell
}
quit -noprompt
