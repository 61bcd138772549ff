# ----------------------------------------------------------------------------
# mixer_quad.tcl    Switching quad, LO pin bias and guard ring
# ----------------------------------------------------------------------------
start_cell mixer_quad

# ---------------------------------------------------------------- sizes
# fingers counts one switch and must be a multiple of 4
set finger_width 8
set fingers      16
set gate_length  0.25

# ---------------------------------------------------------------- floorplan
if {$fingers % 4} {
    error "mixer_quad: fingers must be a multiple of 4"
}
set pitch        [expr {$gate_length + 0.38}]
set island_gates [expr {2 * $fingers + 2}]
set island_width [expr {$island_gates * $pitch + 0.3}]
set margin       3.0
set gap          3.0
set left_x       $margin
set right_x      [expr {$left_x + $island_width + $gap}]
set right_end    [expr {$right_x + $island_width}]
set cell_width   [expr {$right_end + $margin}]
set centre       [expr {$cell_width / 2.0}]
set rail_width   1.6
set ring_width   0.6

# rppd pair as the generator draws it for w 0.5 l 9 nx 2, from its centre
set bias_width   3.52
set bias_half    5.95
set bias_pad     4.74
set bias_guard   5.41

# rows from the bottom
set device_y     [expr {$ring_width + 1.0}]
set device_top   [expr {$device_y + $finger_width + 0.55}]
set low_track    [expr {$device_top + 0.85}]
set high_track   [expr {$low_track + 0.9}]
set ring_top     [expr {$high_track + 0.85 + $ring_width}]
set bias_y       [expr {$ring_top + 0.4}]
set bias_mid     [expr {$bias_y + $bias_half}]
set cell_height  [expr {$bias_mid + $bias_half + 0.3}]
set rail_top     [expr {$high_track - 1.25}]

# gate pads at the top, strip ends, finger middle
set pad_bottom   [expr {$device_y + $finger_width + 0.32}]
set pad_top      [expr {$device_y + $finger_width + 0.48}]
set strip_top    [expr {$device_y + $finger_width + 0.11}]
set finger_mid   [expr {$device_y + 0.18 + $finger_width / 2.0}]

# ---------------------------------------------------------------- devices
# Each island holds half of every switch, in the cycle MS1 MS3 MS4 MS2
# mirrored about the island centre, so the four switches share the island's
# centroid. The right island swaps sp and sn, which makes the cell its own
# mirror image with sp/sn and lop/lon exchanged. One dummy finger at each
# island end is shorted to the end source.
set half {}
for {set cycle 0} {$cycle < $fingers / 4} {incr cycle} {
    lappend half sp na sn nb
}
set left_strips  [concat $half sp [lreverse $half]]
set right_strips [string map {sp sn sn sp} $left_strips]

foreach {name origin} [list quad_left $left_x quad_right $right_x] {
    device $name sg13_lv_nmos $origin $device_y w $finger_width l $gate_length \
        nf $island_gates topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0
}

# bias pair on the centre line, lop left, lon right
device quad_bias rppd [expr {$centre - $bias_width / 2.0}] $bias_y w 0.5 l 9 nx 2 bar 0 doports 0

# ---------------------------------------------------------------- tracks
# Limits from the SG13G2 Process Specification, section 2.15. The strips
# keep Metal1 alone and reach their own Metal3 track through one via stack,
# which halves the drain to source wiring capacitance against full Metal2.
set source_low   [expr {$finger_mid - 2.1}]
set source_high  [expr {$finger_mid - 0.7}]
set drain_low    [expr {$finger_mid + 0.7}]
set drain_high   [expr {$finger_mid + 2.1}]

# source and drain tracks 1.0 um for 1 mA, twist pieces 0.6 um for 0.5 mA (JMAXM2, JMAXM3)
twist 2 $centre $left_x $right_end $source_low $source_high 1.0 0.6 0.3
twist 2 $centre $left_x $right_end $drain_low $drain_high 1.0 0.6 0.3

# LO tracks
twist 1 $centre $left_x $right_end $low_track $high_track 0.5 0.5 0.3

# track of each net on each side
set track(left,sp)   $source_low
set track(left,sn)   $source_high
set track(left,na)   $drain_high
set track(left,nb)   $drain_low
set track(left,lop)  $high_track
set track(left,lon)  $low_track
set track(right,sp)  $source_high
set track(right,sn)  $source_low
set track(right,na)  $drain_low
set track(right,nb)  $drain_high
set track(right,lop) $low_track
set track(right,lon) $high_track

# ---------------------------------------------------------------- straps
foreach {side origin strips} [list left $left_x $left_strips right $right_x $right_strips] {
    set last $island_gates
    set strips [concat [lindex $strips 0] $strips [lindex $strips end]]

    # dummy gates to their outer strips
    foreach {gate strip} [list 0 0 [expr {$last - 1}] $last] {
        set g [gate_x $origin $gate]
        set x [strip_x $origin $strip]
        draw metal1 [expr {$x - 0.15}] $strip_top [expr {$x + 0.15}] [expr {$pad_top + 0.12}]
        draw metal1 [expr {min($x - 0.15, $g - 0.13)}] $pad_bottom [expr {max($x + 0.15, $g + 0.13)}] [expr {$pad_top + 0.12}]
    }

    # strips, Metal1 0.3 um for 0.25 mA against 0.36 mA (IMAXM1)
    set strip 0
    foreach net $strips {
        set y $track($side,$net)
        strip_via [strip_x $origin $strip] [expr {$y - 0.5}] [expr {$y + 0.5}]
        incr strip
    }

    # gate stubs
    for {set gate 1} {$gate < $last - 1} {incr gate} {
        set pair [lsort [lrange $strips $gate [expr {$gate + 1}]]]
        set net [expr {$pair in {{na sp} {nb sn}} ? "lop" : "lon"}]
        set x [gate_x $origin $gate]
        set y $track($side,$net)
        draw metal1 [expr {$x - 0.13}] $pad_bottom [expr {$x + 0.13}] [expr {$y + 0.35}]
        draw via1 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
    }
}

# ---------------------------------------------------------------- bias
set top_pad    [expr {$bias_mid + $bias_pad}]
set bottom_pad [expr {$bias_mid - $bias_pad}]

# bottom ends down to the upper LO track, landing clear of the twist
foreach sign {-1 1} {
    set via [expr {$centre + $sign * 0.75}]
    set land [expr {$centre + $sign * 1.6}]
    draw metal2 [expr {$centre + $sign * 0.31}] [expr {$bottom_pad - 0.2}] [expr {$centre + $sign * 1.25}] [expr {$bottom_pad + 0.2}]
    cut 2 [expr {$centre + $sign * 1.25}] [expr {$bottom_pad - 0.2}] $via [expr {$bottom_pad + 0.2}]
    draw metal3 $land [expr {$high_track - 0.25}] $via [expr {$bottom_pad + 0.2}]
    cut 2 $land [expr {$high_track - 0.25}] [expr {$centre + $sign * 1.1}] [expr {$high_track + 0.25}]
}

# top ends joined for vlo
draw metal2 [expr {$centre - 0.67}] [expr {$top_pad - 0.2}] [expr {$centre + 0.67}] [expr {$top_pad + 0.2}]
cut 2 [expr {$centre - 0.3}] [expr {$top_pad - 0.2}] [expr {$centre + 0.3}] [expr {$top_pad + 0.2}]

# EXTBlock 0.18 um round the poly (Rppd.d), and the pSD of a first write
marker_cell mixer_quad mixer_quad_implant [list \
    111 [expr {$centre - 0.92}] [expr {$bias_mid - 5.11}] [expr {$centre + 0.92}] [expr {$bias_mid + 5.11}] \
    14  [expr {$centre - 1.48}] [expr {$bias_mid - 5.67}] [expr {$centre + 1.48}] [expr {$bias_mid + 5.67}]]

# resistor guard to the main ring
draw metal1 [expr {$centre - 1.0}] [expr {$ring_top - 0.3}] [expr {$centre + 1.0}] [expr {$bias_mid - $bias_guard}]

# ---------------------------------------------------------------- guard ring
tie_ring 1.2 0 [expr {$cell_width - 1.2}] $ring_top $ring_width

# ---------------------------------------------------------------- ports
# source drops 1.5 um, 1 mA against 2 mA/um (JMAXM3)
foreach {name sign} {sp -1 sn 1} {
    set x1 [expr {$centre + $sign * 2.25}]
    set x2 [expr {$centre + $sign * 3.75}]
    draw metal3 $x1 0 $x2 [expr {$source_low + 0.5}]
    edge_pin $name $x1 0 $x2 1.5
}

# upper LO track out to the side edges
foreach {name edge end} [list lop 0 $left_x lon $cell_width $right_end] {
    set inward [expr {$edge == 0 ? 1 : -1}]
    draw metal2 [expr {$edge + $inward * 0.2}] [expr {$high_track - 0.25}] $end [expr {$high_track + 0.25}]
    cut 2 [expr {$edge + $inward * 0.3}] [expr {$high_track - 0.25}] [expr {$edge + $inward * 1.3}] [expr {$high_track + 0.25}]
    edge_pin $name $edge [expr {$high_track - 0.75}] [expr {$edge + $inward * $rail_width}] [expr {$high_track + 0.75}]
}

# drain drops 1.5 um, 1 mA against 2 mA/um (JMAXM3)
foreach {name sign} {na -1 nb 1} {
    set x1 [expr {$centre + $sign * 2.25}]
    set x2 [expr {$centre + $sign * 3.75}]
    draw metal3 $x1 [expr {$drain_high - 0.5}] $x2 $cell_height
    edge_pin $name $x1 [expr {$cell_height - 1.5}] $x2 $cell_height
}

edge_pin vlo [expr {$centre - 0.75}] [expr {$top_pad - 0.25}] [expr {$centre + 0.75}] $cell_height

# vss rails below the LO pins, tied to the ring through a Metal1 tab
foreach edge [list 0 $cell_width] {
    set inward [expr {$edge == 0 ? 1 : -1}]
    draw metal1 [expr {$edge + $inward * 0.2}] 0 [expr {$edge + $inward * 1.7}] $rail_top
    stack 1 3 [expr {$edge + $inward * 0.3}] 0.15 [expr {$edge + $inward * 1.1}] [expr {$rail_top - 0.15}]
    draw metal3 $edge 0 [expr {$edge + $inward * $rail_width}] $rail_top
    edge_pin vss $edge 0 [expr {$edge + $inward * $rail_width}] $rail_top
}
