# ----------------------------------------------------------------------------
# mixer_gm.tcl    Transconductor pair, pin bias and guard ring
# ----------------------------------------------------------------------------
start_cell mixer_gm

# ---------------------------------------------------------------- sizes
# fingers counts one device and must be a multiple of 4, and a multiple of 8
# keeps the centroid exact. The least width is that of mixer_quad, so the
# vss rails of the two cells line up.
set finger_width 4
set fingers      16
set gate_length  0.56
set least_width  52.44

# ---------------------------------------------------------------- floorplan
if {$fingers % 4} {
    error "mixer_gm: fingers must be a multiple of 4"
}
set pitch        [expr {$gate_length + 0.38}]
set units        [expr {$fingers / 2}]
set island_gates [expr {$fingers + 2}]
set island_width [expr {$island_gates * $pitch + 0.3}]
set gap          3.0
set cell_width   [expr {max($least_width, 2 * ($island_width + 3.0) + $gap)}]
set centre       [expr {$cell_width / 2.0}]
set left_x       [expr {$centre - $gap / 2.0 - $island_width}]
set right_x      [expr {$centre + $gap / 2.0}]
set right_end    [expr {$right_x + $island_width}]
set rail_width   1.6
set ring_width   0.6

# rppd pair as the generator draws it for w 0.5 l 9 nx 2, from its centre
set bias_width   3.52
set bias_half    5.95
set bias_pad     4.74
set bias_guard   5.41

# rows from the bottom
set bias_y       0.3
set bias_mid     [expr {$bias_y + $bias_half}]
set ring_bottom  [expr {$bias_mid + 5.64 + 0.4}]
set low_track    [expr {$ring_bottom + $ring_width + 0.8}]
set high_track   [expr {$low_track + 0.8}]
set device_y     [expr {$high_track + 0.67}]
set device_top   [expr {$device_y + $finger_width + 0.55}]
set ring_top     [expr {$device_top + 0.8 + $ring_width}]
set cell_height  $ring_top

# gate pads at the bottom, strip ends, finger middle
set pad_top      [expr {$device_y + 0.23}]
set bar_bottom   [expr {$device_y - 0.07}]
set strip_bottom [expr {$device_y + 0.44}]
set finger_mid   [expr {$device_y + 0.37 + $finger_width / 2.0}]

# ---------------------------------------------------------------- devices
# M1 (A) and M2 (B) in units of two fingers round a shared drain, in the
# cycle ABBA on the left island and its mirror image with A and B exchanged
# on the right, one dummy finger at each island end
set left_units {}
for {set unit 0} {$unit < $units} {incr unit} {
    lappend left_units [string index ABBA [expr {$unit % 4}]]
}
set right_units [string map {A B B A} [lreverse $left_units]]

foreach {name origin} [list gm_left $left_x gm_right $right_x] {
    device $name sg13_lv_nmos $origin $device_y w $finger_width l $gate_length \
        nf $island_gates topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 doports 0
}

# bias pair on the centre line, rfp left, rfn right
device gm_bias rppd [expr {$centre - $bias_width / 2.0}] $bias_y w 0.5 l 9 nx 2 bar 0 doports 0

# ---------------------------------------------------------------- tracks
# Limits from the SG13G2 Process Specification, section 2.15. The strips
# keep Metal1 alone and reach their own Metal3 track through one via stack,
# which halves their wiring capacitance against full-length Metal2.
# Fingers under 6 um leave no room for the 2 um source track, so the tracks
# narrow to 1.3 um and 0.9 um and stack from the strip bottom.
if {$finger_width >= 6} {
    set vss_low      [expr {$finger_mid - 2.4}]
    set vss_high     [expr {$finger_mid - 0.4}]
    set drain_low    [expr {$finger_mid + 0.5}]
    set drain_high   [expr {$finger_mid + 1.9}]
    set drain_height 1.0
} else {
    set vss_low      [expr {$device_y + 0.50}]
    set vss_high     [expr {$device_y + 1.80}]
    set drain_low    [expr {$device_y + 2.55}]
    set drain_high   [expr {$device_y + 3.75}]
    set drain_height 0.9
}

# vss_rf track 2.0 um (1.3 um), 2 mA against 2 mA/um (JMAXM3)
draw metal3 $left_x $vss_low $right_end $vss_high

# drain tracks 1.0 um (0.9 um) for 1 mA, twist pieces 0.6 um for 0.5 mA (JMAXM2, JMAXM3)
twist 2 $centre $left_x $right_end $drain_low $drain_high $drain_height 0.6 0.3

# gate tracks
twist 1 $centre $left_x $right_end $low_track $high_track 0.4 0.4 0.3

# track of each device on each side
set drain_track(left,A)  $drain_high
set drain_track(left,B)  $drain_low
set drain_track(right,A) $drain_low
set drain_track(right,B) $drain_high
set gate_track(left,A)   $low_track
set gate_track(left,B)   $high_track
set gate_track(right,A)  $high_track
set gate_track(right,B)  $low_track

# ---------------------------------------------------------------- straps
foreach {side origin pattern} [list left $left_x $left_units right $right_x $right_units] {
    set last $island_gates

    # sources and outer strips, Metal1 0.3 um for 0.25 mA against 0.36 mA (IMAXM1)
    set sources [list 0 $last]
    for {set strip 1} {$strip < $last} {incr strip 2} {
        lappend sources $strip
    }
    foreach strip $sources {
        strip_via [strip_x $origin $strip] $vss_low $vss_high
    }

    # dummy gates to their outer strips
    foreach {gate strip} [list 0 0 [expr {$last - 1}] $last] {
        set g [gate_x $origin $gate]
        set x [strip_x $origin $strip]
        draw metal1 [expr {$x - 0.15}] $bar_bottom [expr {$x + 0.15}] $strip_bottom
        draw metal1 [expr {min($x - 0.15, $g - 0.26)}] $bar_bottom [expr {max($x + 0.15, $g + 0.26)}] $pad_top
    }

    # drains, gate bars and gate stubs
    set unit 0
    foreach device $pattern {
        set x [strip_x $origin [expr {2 * $unit + 2}]]
        set y $drain_track($side,$device)
        strip_via $x [expr {$y - 0.5}] [expr {$y + 0.5}]

        set y $gate_track($side,$device)
        draw metal1 [expr {$x - $pitch / 2.0 - 0.26}] $bar_bottom [expr {$x + $pitch / 2.0 + 0.26}] $pad_top
        draw metal1 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] $bar_bottom
        draw via1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
        incr unit
    }
}

# ---------------------------------------------------------------- bias
set top_pad    [expr {$bias_mid + $bias_pad}]
set bottom_pad [expr {$bias_mid - $bias_pad}]

# top ends out to the rfp and rfn drops
foreach sign {-1 1} {
    set via [expr {$centre + $sign * 0.75}]
    draw metal2 [expr {$centre + $sign * 0.31}] [expr {$top_pad - 0.2}] [expr {$centre + $sign * 1.25}] [expr {$top_pad + 0.2}]
    cut 2 [expr {$centre + $sign * 1.25}] [expr {$top_pad - 0.2}] $via [expr {$top_pad + 0.2}]
    draw metal3 [expr {$centre + $sign * 3.35}] [expr {$top_pad - 0.2}] $via [expr {$top_pad + 0.2}]
}

# bottom ends joined for vgm
draw metal2 [expr {$centre - 0.67}] [expr {$bottom_pad - 0.2}] [expr {$centre + 0.67}] [expr {$bottom_pad + 0.2}]
cut 2 [expr {$centre - 0.3}] [expr {$bottom_pad - 0.2}] [expr {$centre + 0.3}] [expr {$bottom_pad + 0.2}]

# EXTBlock 0.18 um round the poly (Rppd.d), and the pSD of a first write
marker_cell mixer_gm mixer_gm_implant [list \
    111 [expr {$centre - 0.92}] [expr {$bias_mid - 5.11}] [expr {$centre + 0.92}] [expr {$bias_mid + 5.11}] \
    14  [expr {$centre - 1.48}] [expr {$bias_mid - 5.67}] [expr {$centre + 1.48}] [expr {$bias_mid + 5.67}]]

# resistor guard to the main ring
draw metal1 [expr {$centre - 1.0}] [expr {$bias_mid + $bias_guard}] [expr {$centre + 1.0}] [expr {$ring_bottom + 0.3}]

# ---------------------------------------------------------------- guard ring
tie_ring 1.2 $ring_bottom [expr {$cell_width - 1.2}] $ring_top $ring_width

# ---------------------------------------------------------------- ports
foreach {name sign} {rfp -1 rfn 1} {
    set x1 [expr {$centre + $sign * 1.85}]
    set x2 [expr {$centre + $sign * 3.35}]
    draw metal3 $x1 0 $x2 [expr {$low_track + 0.2}]
    cut 2 $x1 [expr {$low_track - 0.2}] $x2 [expr {$low_track + 0.2}]
    edge_pin $name $x1 0 $x2 1.5
}

# drain drops 1.5 um, 1 mA against 2 mA/um (JMAXM3)
foreach {name sign} {sp -1 sn 1} {
    set x1 [expr {$centre + $sign * 2.25}]
    set x2 [expr {$centre + $sign * 3.75}]
    draw metal3 $x1 [expr {$drain_high - 0.5}] $x2 $cell_height
    edge_pin $name $x1 [expr {$cell_height - 1.5}] $x2 $cell_height
}

edge_pin vgm [expr {$centre - 0.75}] 0 [expr {$centre + 0.75}] 1.75

# vss_rf drops 2.0 um at the outer ends, 1 mA each against 2 mA/um (JMAXM3)
foreach x [list $left_x [expr {$right_end - 2.0}]] {
    draw metal3 $x 0 [expr {$x + 2.0}] $vss_high
    edge_pin vss_rf $x 0 [expr {$x + 2.0}] 1.5
}

# vss rails, tied to the ring through a Metal1 tab
foreach edge [list 0 $cell_width] {
    set inward [expr {$edge == 0 ? 1 : -1}]
    draw metal1 [expr {$edge + $inward * 0.2}] $ring_bottom [expr {$edge + $inward * 1.7}] $ring_top
    stack 1 3 [expr {$edge + $inward * 0.3}] [expr {$ring_bottom + 0.15}] [expr {$edge + $inward * 1.1}] [expr {$ring_top - 0.15}]
    draw metal3 $edge 0 [expr {$edge + $inward * $rail_width}] $cell_height
    edge_pin vss $edge 0 [expr {$edge + $inward * $rail_width}] $cell_height
}
