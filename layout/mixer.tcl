# ----------------------------------------------------------------------------
# mixer.tcl    Mixer with the common-mode loop closed
# ----------------------------------------------------------------------------
start_cell mixer

place xcore mixer_core 0 0

# cm_out to cm_ctl, one Metal4 wire over the gap beside the fold
draw metal4 $cm_x [expr {$cmfb_y + 5.6}] [expr {$cm_x + 1.5}] [expr {$fold_y + 32.5}]

# ports over the core's own
foreach name $core_ports {
    if {$name in {cm_out cm_ctl}} {
        continue
    }
    lassign $ports($name) layer x1 y1 x2 y2
    pin $layer $x1 $y1 $x2 $y2 $name
}
