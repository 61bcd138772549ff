# ----------------------------------------------------------------------------
# mixer_iq.tcl    I/Q pair: two mixers mirrored about the RF axis
# ----------------------------------------------------------------------------
start_cell mixer_iq

# The I mixer sits above the axis y = 0 and the Q mixer below it, upside
# down, so every wire of the pair is drawn once for I and mirrored for Q.

# ============================================================================
# Placement
# ============================================================================
set half_gap 3.0

place xi mixer 0 0
select cell xi
lassign [box values] cell_x1 cell_y1 cell_x2 cell_y2
move to ${cell_x1}um ${half_gap}um
select clear
set shift [expr {$half_gap - $cell_y1}]

place xq mixer 0 0
select cell xq
upsidedown
select clear
select cell xq
move to ${cell_x1}um [expr {-$half_gap - ($cell_y2 - $cell_y1)}]um
select clear

# pin edges, en strap and vss join beside the mixers
set edge_left  [expr {$cell_x1 - 8.0}]
set en_x       [expr {$cell_x1 - 5.0}]
set vss_x      [expr {$cell_x1 - 1.5}]
set edge_right [expr {$cell_x2 + 3.0}]

# ============================================================================
# Mirror steps
# ============================================================================
# A mixer port's rectangle moved into the I half (sign 1) or the Q half (-1)
proc port_box {name sign} {
    global ports shift
    lassign $ports($name) layer x1 y1 x2 y2
    list $x1 [expr {$sign * ($y1 + $shift)}] $x2 [expr {$sign * ($y2 + $shift)}]
}

proc half_y {sign y} {
    global shift
    expr {$sign * ($y + $shift)}
}

proc both {layer x1 y1 x2 y2} {
    draw $layer $x1 $y1 $x2 $y2
    draw $layer $x1 [expr {-$y1}] $x2 [expr {-$y2}]
}

proc both_stack {from to x1 y1 x2 y2} {
    stack $from $to $x1 $y1 $x2 $y2
    stack $from $to $x1 [expr {-$y1}] $x2 [expr {-$y2}]
}

proc pair_port {name layer x1 y1 x2 y2} {
    set ::pair_ports($name) [list $layer {*}[corners $x1 $y1 $x2 $y2]]
}

# ============================================================================
# LO lines
# ============================================================================
# Both lines of a path run on TopMetal1 from the right edge. lon goes
# straight in, and lop takes the next track, crosses its own quad and drops
# onto the lop port. I and Q come from this one procedure, so the two pairs
# match in width, length, vias and neighbours.
set lo_width 2.2
set lo_via   1.56
set lo_track 4.0

proc lo_lines {sign p_name n_name} {
    global lo_width lo_via lo_track edge_right
    set half [expr {$lo_width / 2.0}]
    set cut  [expr {$lo_via / 2.0}]
    set turn [expr {$sign * $lo_track}]

    foreach {port name} [list lop $p_name lon $n_name] {
        lassign [port_box $port $sign] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        draw via5 [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
        draw metal6 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$port eq "lop"} {
            draw metal6 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $turn}]
            set y [expr {$y + $turn}]
        }
        draw metal6 [expr {$x - $half}] [expr {$y - $half}] $edge_right [expr {$y + $half}]
        pair_port $name metal6 [expr {$edge_right - $lo_width}] [expr {$y - $half}] \
            $edge_right [expr {$y + $half}]
    }
}

lo_lines 1 loip loin
lo_lines -1 loqp loqn

# ============================================================================
# RF pair
# ============================================================================
# rfp on Metal5 and rfn on Metal3 run along the axis from the left edge and
# split at it into equal Metal4 branches up to xi and down to xq
lassign $ports(rfp) layer rfp_x1 rfp_y1 rfp_x2 rfp_y2
lassign $ports(rfn) layer rfn_x1 rfn_y1 rfn_x2 rfn_y2
both metal4 $rfp_x1 0 $rfp_x2 [half_y 1 $rfp_y2]
both metal4 $rfn_x1 0 $rfn_x2 [half_y 1 $rfn_y2]
draw metal5 $edge_left -0.75 $rfp_x2 0.75
stack 4 5 $rfp_x1 -0.75 $rfp_x2 0.75
draw metal3 $edge_left -0.75 $rfn_x2 0.75
stack 3 4 $rfn_x1 -0.75 $rfn_x2 0.75
pair_port rfp metal5 $edge_left -0.75 [expr {$edge_left + 1.5}] 0.75
pair_port rfn metal3 $edge_left -0.75 [expr {$edge_left + 1.5}] 0.75

# ============================================================================
# Supplies
# ============================================================================
# vss_rf: both transconductor returns meet on the axis and leave at the right
# on Metal5 and TopMetal1 together. The return carries 4.4 mA for the pair,
# and Metal5 alone would add 1.5 ohm of common source resistance.
set rf_join [expr {$gm_x + 36.0}]
both metal4 $rf_join 0 [expr {$rf_join + 2.0}] [half_y 1 [expr {$rf_return + 1.0}]]
both_stack 4 5 $rf_join [half_y 1 [expr {$rf_return - 1.0}]] [expr {$rf_join + 2.0}] \
    [half_y 1 [expr {$rf_return + 1.0}]]
stack 4 5 $rf_join -1.0 [expr {$rf_join + 2.0}] 1.0
draw metal5 $rf_join -2.0 $edge_right 2.0
draw metal6 $rf_join -2.0 $edge_right 2.0
draw via5 [expr {$rf_join + 2.5}] -1.5 [expr {$rf_join + 8.5}] 1.5
pair_port vss_rf metal6 [expr {$edge_right - 2.0}] -2.0 $edge_right 2.0

# vss: the two bottom rails face each other across the axis, joined at both
# ends and brought out at the left
set rail_end [expr {$cmfb_x + 40.25}]
foreach {x1 x2} [list [expr {$vss_x - 1.0}] [expr {$vss_x + 1.0}] [expr {$rail_end - 2.0}] $rail_end] {
    both metal4 $x1 0 $x2 [half_y 1 $vss_low]
    both_stack 4 5 $x1 [half_y 1 [expr {$vss_low - 1.0}]] $x2 [half_y 1 [expr {$vss_low + 1.0}]]
}
both metal5 $edge_left [half_y 1 [expr {$vss_low - 1.0}]] 1.5 [half_y 1 [expr {$vss_low + 1.0}]]
pair_port vss metal5 $edge_left [half_y 1 [expr {$vss_low - 1.0}]] [expr {$edge_left + 1.5}] \
    [half_y 1 [expr {$vss_low + 1.0}]]

# vdd: a TopMetal2 strap over the left end of both outer rails, with its pin
# on the axis. Each mixer draws 2.9 mA, and fed from one rail the far one
# would sit 35 mV low through a Metal4 strap.
set strap_x1 0.0
set strap_x2 4.0
set rail_top [half_y 1 [expr {$vdd_y + 1.5}]]
both via5 [expr {$strap_x1 + 0.5}] [expr {$rail_top - 2.5}] [expr {$strap_x2 - 0.5}] \
    [expr {$rail_top - 0.5}]
both via6 $strap_x1 [expr {$rail_top - 4.0}] $strap_x2 $rail_top
draw metal7 $strap_x1 [expr {-$rail_top}] $strap_x2 $rail_top
pair_port vdd metal7 $strap_x1 -2.0 $strap_x2 2.0

# ============================================================================
# en, bench currents and IF
# ============================================================================
lassign [port_box en 1] x1 y1 x2 y2
both_stack 4 5 $x1 $y1 $x2 $y2
both metal5 $edge_left $y1 $x2 $y2
both metal4 [expr {$en_x - 0.75}] 0 [expr {$en_x + 0.75}] $y2
both_stack 4 5 [expr {$en_x - 0.75}] $y1 [expr {$en_x + 0.75}] $y2
pair_port en metal5 $edge_left $y1 [expr {$edge_left + 1.5}] $y2

foreach {sign bias if_p if_n} {1 ibias_i ifip ifin -1 ibias_q ifqp ifqn} {
    lassign [port_box ibias $sign] x1 y1 x2 y2
    stack 4 5 $x1 $y1 $x2 $y2
    draw metal5 $edge_left $y1 $x2 $y2
    pair_port $bias metal5 $edge_left $y1 [expr {$edge_left + 1.5}] $y2

    lassign [port_box ifp $sign] x1 y1 x2 y2
    draw metal5 $edge_left $y1 $x2 $y2
    pair_port $if_p metal5 $edge_left $y1 [expr {$edge_left + 1.5}] $y2

    lassign [port_box ifn $sign] x1 y1 x2 y2
    draw metal5 $x1 $y1 $edge_right $y2
    pair_port $if_n metal5 [expr {$edge_right - 1.5}] $y1 $edge_right $y2
}

# ============================================================================
# Ports
# ============================================================================
# in the order of the subcircuit
foreach name {rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn en ibias_i ibias_q
              vdd vss vss_rf} {
    lassign $pair_ports($name) layer x1 y1 x2 y2
    pin $layer $x1 $y1 $x2 $y2 $name
}
