# ----------------------------------------------------------------------------
# mixer_core.tcl    Mixer core: the five blocks, straps and ports
# ----------------------------------------------------------------------------
start_cell mixer_core

# Blocks use Metal1 to Metal3 and bring every port out as a Metal3 pad.
# Straps between blocks run on Metal4 (vertical) and Metal5 (horizontal).

# ============================================================================
# Placement
# ============================================================================
# bias block at the origin, the rest placed from its size
place xbias mixer_bias 0 0
select cell xbias
lassign [box values] bias_x1 bias_y1 bias_x2 bias_y2
select clear

set gap        6.0
set cmfb_gap   4.0
set bias_x     0
set bias_y     0
set gm_x       [on_grid [expr {$bias_x2 + $gap}]]
set gm_y       0
set quad_x     $gm_x
set fold_x     [on_grid [expr {$gm_x + 26.22 - 30.51}]]
set cmfb_x     [on_grid [expr {$fold_x + 61.02 + $cmfb_gap}]]

# transconductor under the quad, both on one centre line, sp and sn abutted
place xgm   mixer_gm   $gm_x 0
select cell xgm
set quad_y [lindex [box values] 3]
select clear
place xquad mixer_quad $gm_x $quad_y
set quad_top [expr {$quad_y + 25.95}]
set fold_y   [on_grid [expr {$quad_top + 3.0}]]
set cmfb_y   $fold_y

# folding block centred over the quad, CMFB amplifier at its right
place xfold mixer_fold $fold_x $fold_y
place xcmfb mixer_cmfb $cmfb_x $cmfb_y

# ============================================================================
# Strap steps
# ============================================================================
# Pad of a block, from the block's own coordinates to the core's
proc pad {block x1 y1 x2 y2} {
    upvar #0 ${block}_x x ${block}_y y
    list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

# Square Metal4 landing on a pad, and a via stack up to Metal5 when asked
proc land {rectangle {level 4}} {
    lassign $rectangle x1 y1 x2 y2
    stack 3 $level $x1 $y1 $x2 $y2
}

proc centre_x {rectangle} {
    lassign $rectangle x1 y1 x2 y2
    expr {($x1 + $x2) / 2.0}
}

proc centre_y {rectangle} {
    lassign $rectangle x1 y1 x2 y2
    expr {($y1 + $y2) / 2.0}
}

# Metal4 from y1 to y2 on the line x, and Metal5 from x1 to x2 on the line
# y, each w wide and running w/2 past its ends, so a turn is fully covered
proc rise {x y1 y2 {w 1.5}} {
    set half [expr {$w / 2.0}]
    draw metal4 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc run {y x1 x2 {w 1.5}} {
    set half [expr {$w / 2.0}]
    draw metal5 [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# Port rectangle, labelled once every strap is drawn
proc core_port {name layer x1 y1 x2 y2} {
    set ::ports($name) [list $layer {*}[corners $x1 $y1 $x2 $y2]]
}

# Via4 where a rise meets a run
proc turn {x y {w 1.5}} {
    set half [expr {$w / 2.0}]
    stack 4 5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Pad to pad: up from the first pad on Metal4, across on Metal5 at y, and
# down on Metal4 to the second pad. With a step, the first pad reaches out
# on Metal4 to x = step and turns there.
proc link {from to y {w 1.5} {step {}}} {
    land $from
    land $to
    set x1 [centre_x $from]
    set x2 [centre_x $to]
    if {$step ne ""} {
        draw metal4 [lindex $from 0] [lindex $from 1] [expr {$step + $w / 2.0}] [lindex $from 3]
        set x1 $step
    }
    rise $x1 [centre_y $from] $y $w
    rise $x2 [centre_y $to] $y $w
    turn $x1 $y $w
    turn $x2 $y $w
    run $y $x1 $x2 $w
}

# ============================================================================
# Transconductor to quad to fold
# ============================================================================
# sp and sn abut. na and nb leave the quad's top edge and reach the fold's
# bottom corners on mirrored runs of equal length.
# 1.5 um of Metal4 and Metal5 carries 3 mA (2 mA/um), against 1.1 mA a side
set fold_run [expr {$quad_top + 1.45}]
link [pad quad 22.47 24.45 23.97 25.95] [pad fold 0.40 0.00 2.40 2.00] $fold_run
link [pad quad 28.47 24.45 29.97 25.95] [pad fold 58.62 0.00 60.62 2.00] $fold_run

# ============================================================================
# RF and LO ports
# ============================================================================
# rfp and rfn straight down from the transconductor to the core's edge
set port_y -13.0
foreach {name x1 x2} {rfp 22.87 24.37 rfn 28.07 29.57} {
    set pad [pad gm $x1 0 $x2 1.5]
    land $pad
    rise [centre_x $pad] [centre_y $pad] $port_y
    core_port $name metal4 [expr {$gm_x + $x1}] [expr {$port_y - 0.75}] \
        [expr {$gm_x + $x2}] [expr {$port_y + 0.75}]
}

# lop and lon out to either side on Metal5, mirrored about the quad centre
set lo_reach 3.0
foreach {name x1 x2 end} [list lop 0 1.6 [expr {-$lo_reach}] lon 50.84 52.44 $lo_reach] {
    set pad [pad quad $x1 11.15 $x2 12.65]
    land $pad 5
    set x [centre_x $pad]
    set y [centre_y $pad]
    run $y $x [expr {$x + $end}]
    set tip [expr {$x + $end}]
    core_port $name metal5 [expr {$tip - 0.75}] [expr {$y - 0.75}] \
        [expr {$tip + 0.75}] [expr {$y + 0.75}]
}

# ============================================================================
# IF and common-mode loop
# ============================================================================
set if_reach [expr {$cmfb_x + 40.0}]
set pad [pad fold 0 35.4 1.6 37.0]
land $pad 5
run [centre_y $pad] 0.75 [centre_x $pad]
core_port ifp metal5 0 [expr {[centre_y $pad] - 0.75}] 1.5 [expr {[centre_y $pad] + 0.75}]

set pad [pad fold 59.42 37.4 61.02 39.0]
land $pad 5
run [centre_y $pad] [centre_x $pad] [expr {$if_reach - 0.75}]
core_port ifn metal5 [expr {$if_reach - 1.5}] [expr {[centre_y $pad] - 0.75}] $if_reach \
    [expr {[centre_y $pad] + 0.75}]

# cm_sense over the gap on Metal5
set from [pad fold 59.42 20.05 61.02 21.65]
set to   [pad cmfb 0 14.2 1.6 15.8]
land $from 5
land $to 5
run [centre_y $from] [centre_x $from] [centre_x $to]
draw metal5 {*}[corners [expr {[centre_x $to] - 0.75}] [lindex $to 1] \
    [expr {[centre_x $to] + 0.75}] [expr {[centre_y $from] + 0.75}]]

# cm_ctl and cm_out end on Metal4 stubs in the gap, where the top cell joins them
set cm_x [expr {$fold_x + 61.02 + 0.8}]
set pad [pad fold 59.42 30.9 61.02 32.5]
land $pad
draw metal4 [lindex $pad 0] [lindex $pad 1] [expr {$cm_x + 1.5}] [lindex $pad 3]
core_port cm_ctl metal4 $cm_x [lindex $pad 1] [expr {$cm_x + 1.5}] [lindex $pad 3]
set pad [pad cmfb 0 5.6 1.6 7.2]
land $pad
draw metal4 $cm_x [lindex $pad 1] [lindex $pad 2] [lindex $pad 3]
core_port cm_out metal4 $cm_x [lindex $pad 1] [expr {$cm_x + 1.5}] [lindex $pad 3]

# ============================================================================
# Transconductor sources
# ============================================================================
# 2.2 mA at most; 2 um of Metal4 and Metal5 carries 4 mA
set rf_return -3.0
foreach x1 {7.5 42.94} {
    set pad [pad gm $x1 0 [expr {$x1 + 2.0}] 1.5]
    land $pad
    rise [centre_x $pad] [centre_y $pad] $rf_return 2.0
    turn [centre_x $pad] $rf_return 2.0
}
run $rf_return [expr {$gm_x + 8.5}] [expr {$gm_x + 43.94}] 2.0
core_port vss_rf metal5 [expr {$gm_x + 25.0}] [expr {$rf_return - 1.0}] \
    [expr {$gm_x + 27.0}] [expr {$rf_return + 1.0}]

# ============================================================================
# Supplies
# ============================================================================
# vss: the transconductor and quad rails down to a bottom strap, the fold
# and CMFB rails along a second strap, joined in the gap beside the quad
set vss_low  -15.5
set vss_high [expr {$fold_y + 1.2}]
set vss_join [expr {$fold_x + 61.02 + 1.75}]
foreach x1 {0 50.84} {
    set rail [pad gm $x1 0 [expr {$x1 + 1.6}] [expr {$quad_y - 0.5}]]
    land $rail
    rise [centre_x $rail] [centre_y $rail] $vss_low 1.6
    turn [centre_x $rail] $vss_low 1.6
}
run $vss_low 0.75 [expr {$cmfb_x + 39.25}] 2.0
core_port vss metal5 0 [expr {$vss_low - 1.0}] 1.5 [expr {$vss_low + 1.0}]

foreach x {6.0 20.0 41.0 55.0} {
    set spot [pad fold [expr {$x - 0.75}] 0.2 [expr {$x + 0.75}] 1.7]
    land $spot 5
}
foreach x {4.0 20.0 36.0} {
    set spot [pad cmfb [expr {$x - 0.75}] 0.2 [expr {$x + 0.75}] 1.7]
    land $spot 5
}
run $vss_high [expr {$fold_x + 5.25}] [expr {$cmfb_x + 35.25}]
rise $vss_join $vss_high $vss_low
turn $vss_join $vss_high
turn $vss_join $vss_low

# vdd: the fold rail carries 2.6 mA, so a 3 um Metal5 strap lies along it,
# and the CMFB rail joins it on Metal4 at the CMFB's right edge
set vdd_y [expr {$fold_y + 66.53}]
foreach x {4.0 16.0 30.5 45.0 57.0} {
    set spot [pad fold [expr {$x - 1.5}] 65.03 [expr {$x + 1.5}] 68.03]
    land $spot 5
}
run $vdd_y 1.5 [expr {$cmfb_x + 38.5}] 3.0
set spot [pad cmfb 37.0 36.25 40.0 38.95]
land $spot
rise [expr {$cmfb_x + 38.5}] [centre_y $spot] $vdd_y 3.0
turn [expr {$cmfb_x + 38.5}] $vdd_y 3.0
core_port vdd metal5 0 [expr {$vdd_y - 1.5}] 3.0 [expr {$vdd_y + 1.5}]

# ============================================================================
# Bias lines
# ============================================================================
# rfp and rfn pads sit one above the other on the bias block's right edge,
# so rfn steps out into the gap before it turns down
link [pad bias 84.5 1.95 86.0 3.45] [pad gm 22.87 0 24.37 1.5] -8.0
link [pad bias 84.5 3.85 86.0 5.35] [pad gm 28.07 0 29.57 1.5] -10.0 1.5 \
    [expr {$bias_x2 + 1.5}]

# vgm likewise steps out, further than rfn, and runs under the transconductor
link [pad bias 84.5 36.15 86.0 37.65] [pad gm 25.47 0 26.97 1.75] -6.0 1.5 \
    [expr {$gm_x - 2.25}]

link [pad bias 84.5 38.15 86.0 39.65] [pad quad 25.47 24.19 26.97 25.95] [expr {$quad_top - 1.06}]

# fold and CMFB bias from the top of the bias block, on Metal5 over the fold
proc bias_line {bias_pad block block_pad} {
    set from [pad bias {*}$bias_pad]
    set to [pad $block {*}$block_pad]
    land $from
    land $to 5
    set y [centre_y $to]
    rise [centre_x $from] [centre_y $from] $y
    turn [centre_x $from] $y
    run $y [centre_x $from] [centre_x $to]
}
bias_line {43.56 46.7 45.06 48.2} fold {0 42.75 1.6 44.35}
bias_line {12.62 46.7 14.12 48.2} fold {0 33.0 1.6 34.6}
bias_line {5.48 46.7 6.98 48.2} cmfb {0 28.95 1.6 30.55}
bias_line {22.14 46.7 23.64 48.2} cmfb {0 7.8 1.6 9.4}

# en to the bias block and along the fold's lower edge to the CMFB block
set from [pad bias 0 19.45 1.5 20.95]
set to [pad cmfb 0 2.3 1.6 3.9]
land $from
land $to 5
set en_y [centre_y $to]
core_port en metal4 {*}$from
rise [centre_x $from] [centre_y $from] $en_y
turn [centre_x $from] $en_y
run $en_y [centre_x $from] [centre_x $to]

set pad [pad bias 0 1.95 1.5 3.45]
land $pad
core_port ibias metal4 {*}$pad

# bias block supplies
foreach x {10.0 60.0} {
    set spot [pad bias [expr {$x - 0.75}] 0.05 [expr {$x + 0.75}] 1.55]
    land $spot
    rise $x [centre_y $spot] $vss_low
    turn $x $vss_low
}
set spot [pad bias 70.0 46.6 73.0 48.2]
land $spot
rise 71.5 [centre_y $spot] $vdd_y 3.0
turn 71.5 $vdd_y 3.0

# ============================================================================
# Ports
# ============================================================================
set core_ports {rfp rfn lop lon ifp ifn en ibias cm_out cm_ctl vdd vss vss_rf}
foreach name $core_ports {
    lassign $ports($name) layer x1 y1 x2 y2
    pin $layer $x1 $y1 $x2 $y2 $name
}
