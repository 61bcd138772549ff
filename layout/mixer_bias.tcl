# ----------------------------------------------------------------------------
# mixer_bias.tcl    Bias mirrors, replica stacks and vcmref chain
# ----------------------------------------------------------------------------

# Metal level and the one above over a rectangle, joined by inset cuts
proc link {level x1 y1 x2 y2} {
    draw metal$level $x1 $y1 $x2 $y2
    draw metal[expr {$level + 1}] $x1 $y1 $x2 $y2
    cut $level $x1 $y1 $x2 $y2
}

# Metal1 to Metal3 over a rectangle
proc tower {x1 y1 x2 y2} {
    link 1 $x1 $y1 $x2 $y2
    link 2 $x1 $y1 $x2 $y2
}

# Metal1 strip up to Metal2 only
proc strip_link {x y1 y2} {
    draw metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    stack 1 2 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]
}

# Tie row of psubdiff (substrate) or nsubdiff (nwell) under Metal1
proc tie_row {diff x1 y1 x2 y2} {
    draw $diff $x1 $y1 $x2 $y2
    draw ${diff}cont [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
    draw metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

start_cell mixer_bias

# ============================================================================
# Floorplan
# ============================================================================
# No branch carries more than 125 uA, far inside the limits of the SG13G2
# Process Specification, section 2.15, so widths follow the design rules.
# x of strip 0 from the box of an NMOS (PMOS boxes carry 0.31 um of nwell)
set nmos_edge   0.15
set pmos_edge   0.46
set width       86.0
set height      48.2

# rows from the bottom
set tie_y       0.3
set mirror_y    2.2
set switch_y    11.2
set buffer_low  19.0
set buffer_high 20.4
set stack_low   5.0
set stack_high  13.0
set gm_finger   4
set down_y      15.3
set band_y      24.6
set row_y       35.7

# channel tracks between the NMOS floor and the PMOS band (Metal3)
set enb_track   22.05
set eni_track   22.85
set vbc_track   23.65
set vbf_track   24.45

# Metal3 tracks over the PMOS mirror fingers
set vgm_track   36.9
set vlo_track   38.9
set ref_track   40.9

# vertical Metal2 lines, each on a gate of the PMOS mirror row
set vbp_x       6.23
set vbc_x       13.37
set ref_x       22.89
set vbf_x       44.31
set gm_cap_x    65.73
set lo_cap_x    80.01

# right edge lines and tracks
set vgm_x       84.6
set vlo_x       85.4
set vgm_low     16.7
set vlo_low     21.32
set vlo_high    21.70
set rfp_track   2.45
set rfn_track   4.45

# ============================================================================
# NMOS mirror and switches
# ============================================================================
# finger pitch at l 2 and at l 0.5
set long_pitch  2.38
set short_pitch 0.88

set mirror_left 2.2

proc mirror_x {slot} {
    global mirror_left
    expr {$mirror_left + 3.0 * $slot}
}

# xmn1, xmn0 and xmn3 in one row at one pitch between two dummies, so every
# sink sees the same neighbours. The diode xmn0 sits in the middle.
foreach {name slot} {mirror_dummy_left 0 mn1 1 mn0 2 mn3 3 mirror_dummy_right 4} {
    device $name sg13_lv_nmos [mirror_x $slot] $mirror_y w 8 l 2 nf 1 \
        topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 doports 0
}

# switches stacked on the drains of xmn1 and xmn3
device ms1 sg13_lv_nmos [mirror_x 1] $switch_y w 4 l 0.5 nf 1 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0
device ms3 sg13_lv_nmos [expr {[mirror_x 3] + 1.5}] $switch_y w 8 l 0.5 nf 1 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0

# strips and gates
set s1_x        [expr {[mirror_x 1] + $nmos_edge}]
set n1_source   [expr {$s1_x + $long_pitch}]
set n0_source   [expr {[mirror_x 2] + $nmos_edge}]
set n0_drain    [expr {$n0_source + $long_pitch}]
set n3_source   [expr {[mirror_x 3] + $nmos_edge}]
set s3_x        [expr {$n3_source + $long_pitch}]
set vbp_drain   [expr {$s1_x + $short_pitch}]
set vbc_drain   [expr {$s3_x - $short_pitch}]
set strip_low   [expr {$mirror_y + 0.44}]
set strip_high  [expr {$mirror_y + 8.30}]
set bar_low     [expr {$mirror_y - 0.07}]
set bar_high    [expr {$mirror_y + 0.23}]

# ibias gate bar, the diode drain joined to it
draw metal1 [expr {[mirror_x 1] + 0.36}] $bar_low [expr {[mirror_x 3] + 2.32}] $bar_high
draw metal1 [expr {$n0_drain - 0.13}] $bar_high [expr {$n0_drain + 0.13}] $strip_low

# dummy strips and gates in one Metal1 block down to the tie row
foreach slot {0 4} {
    set x [mirror_x $slot]
    draw metal1 [expr {$x + 0.02}] 1.4 [expr {$x + 2.66}] $strip_low
}

# vss track over the fingers, Metal3 0.8 um
draw metal3 [expr {[mirror_x 0] - 0.05}] 3.6 [expr {[mirror_x 4] + 2.73}] 4.4
foreach x [list [expr {[mirror_x 0] + 0.15}] [expr {[mirror_x 0] + 2.53}] $n1_source $n0_source \
        $n3_source [expr {[mirror_x 4] + 0.15}] [expr {[mirror_x 4] + 2.53}]] {
    strip_via $x 3.6 4.4
}

# s1 and s3 up to the switch sources
foreach x [list $s1_x $s3_x] {
    draw metal1 [expr {$x - 0.13}] $strip_high [expr {$x + 0.13}] [expr {$switch_y + 0.45}]
}

# ibias out to the left edge on Metal2
draw metal2 0.2 2.08 6.7 2.48
cut 1 6.3 2.08 6.7 2.48
cut 2 0.3 2.08 1.2 2.48
edge_pin ibias 0 1.95 1.5 3.45

# eni bar over both switch gates
set eni_low     20.15
set eni_high    20.55
draw metal1 4.65 $eni_low [expr {$s3_x - 0.21}] $eni_high
set gate_x      [expr {$s1_x + 0.44}]
draw metal1 [expr {$gate_x - 0.23}] [expr {$switch_y + 4.32}] [expr {$gate_x + 0.23}] $eni_high
set gate_x      [expr {$vbc_drain + 0.44}]
draw metal1 [expr {$gate_x - 0.23}] [expr {$switch_y + 8.32}] [expr {$gate_x + 0.23}] $eni_high

# switch drains, vbp straight up and vbc to its channel track
strip_link $vbp_drain 12.6 13.4
strip_link $vbc_drain 12.6 13.4
draw metal2 [expr {$vbc_drain - 0.15}] 12.6 [expr {$vbc_drain + 0.15}] [expr {$vbc_track + 0.25}]

# ============================================================================
# Enable buffer
# ============================================================================
# xmi2 and xmi4 share one vss strip, xmi1 and xmi3 one vdd strip, with the
# en gates in line on the left and the enb gates on the right
set buffer_x    2.2
device mi24 sg13_lv_nmos $buffer_x $buffer_low w 0.5 l 0.5 nf 2 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0
device mi13 sg13_lv_pmos [expr {$buffer_x - 0.31}] $buffer_high w 1 l 0.5 nf 2 \
    topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 doports 0

set enb_x       [expr {$buffer_x + 0.15}]
set shared_x    [expr {$enb_x + $short_pitch}]
set eni_x       [expr {$shared_x + $short_pitch}]
set en_gate     [expr {$enb_x + 0.44}]
set enb_gate    [expr {$shared_x + 0.44}]

# gate columns from the NMOS pads up to the PMOS pads
foreach x [list $en_gate $enb_gate] {
    draw metal1 [expr {$x - 0.23}] [expr {$buffer_low + 0.82}] [expr {$x + 0.23}] [expr {$buffer_high + 0.23}]
}

# vss strip down to the left dummy, vdd strip up to the band tie row
draw metal1 [expr {$shared_x - 0.13}] 10.6 [expr {$shared_x + 0.13}] [expr {$buffer_low + 0.4}]
draw metal1 [expr {$shared_x - 0.13}] 10.6 [expr {[mirror_x 0] + 2.66}] 10.9
draw metal1 [expr {[mirror_x 0] + 2.40}] $strip_high [expr {[mirror_x 0] + 2.66}] 10.9
draw metal1 [expr {$shared_x - 0.13}] [expr {$buffer_high + 1.3}] [expr {$shared_x + 0.13}] 24.0

# enb to both drains, the eni gate column and the channel
strip_link $enb_x [expr {$buffer_low + 0.18}] [expr {$buffer_low + 0.68}]
strip_link $enb_x [expr {$buffer_high + 0.6}] [expr {$buffer_high + 1.3}]
draw metal2 [expr {$enb_x - 0.1}] [expr {$buffer_low + 0.18}] [expr {$enb_x + 0.1}] [expr {$enb_track + 0.25}]
draw metal2 [expr {$enb_x - 0.1}] 20.0 [expr {$enb_gate + 0.07}] 20.4
cut 1 [expr {$enb_gate - 0.23}] 20.0 [expr {$enb_gate + 0.07}] 20.4

# eni to both drains, the switch gate bar and the channel
strip_link $eni_x [expr {$buffer_low + 0.18}] [expr {$buffer_low + 0.68}]
strip_link $eni_x [expr {$buffer_high + 0.6}] [expr {$buffer_high + 1.3}]
draw metal2 [expr {$eni_x - 0.1}] [expr {$buffer_low + 0.18}] [expr {$eni_x + 0.1}] [expr {$eni_track + 0.25}]
draw metal2 [expr {$eni_x - 0.1}] $eni_low 5.05 $eni_high
cut 1 4.65 $eni_low 5.05 $eni_high

# en from the left edge
draw metal1 0.55 20.0 [expr {$en_gate + 0.23}] 20.4
tower 0.55 19.75 0.95 20.4
edge_pin en 0 19.45 1.5 20.95

# ============================================================================
# vcmref chain
# ============================================================================
# Ten units side by side, each drawn exactly as an IF load RL (w 2 l 13.3)
# so that vcmref tracks the loads. A dummy at each end is tied to vss.
set chain_x     [expr {$ref_x - 4.5}]
set chain_y     $mirror_y
set chain_top   [expr {$chain_y + 16.2}]
set chain_pitch 2.48
device chain rppd $chain_x $chain_y w 2 l 13.3 nx 12 bar 0 doports 0

proc chain_x {index} {
    global chain_x chain_pitch
    expr {$chain_x + 2.02 + $index * $chain_pitch}
}
set low_pad     [expr {$chain_y + 1.21}]
set high_pad    [expr {$chain_top - 1.21}]

# series links, alternately at the foot and the head
foreach {first pad} [list 1 $low_pad 2 $high_pad 3 $low_pad 4 $high_pad 5 $low_pad \
        6 $high_pad 7 $low_pad 8 $high_pad 9 $low_pad] {
    draw metal2 [expr {[chain_x $first] - 0.93}] [expr {$pad - 0.2}] \
        [expr {[chain_x [expr {$first + 1}]] + 0.93}] [expr {$pad + 0.2}]
}

# vss ends to the guard ring
foreach {index end} [list 0 low 0 high 10 high 11 low 11 high] {
    set x [chain_x $index]
    if {$end eq "low"} {
        draw metal1 [expr {$x - 0.5}] [expr {$chain_y + 0.4}] [expr {$x + 0.5}] [expr {$low_pad + 0.1}]
    } else {
        draw metal1 [expr {$x - 0.5}] [expr {$high_pad - 0.1}] [expr {$x + 0.5}] [expr {$chain_top - 0.4}]
    }
}

# ============================================================================
# vbc resistor
# ============================================================================
# xra in six series segments of 6.85 um, so both ends sit at the head
set ra_x        50.3
set ra_y        $mirror_y
set ra_top      [expr {$ra_y + 9.75}]
device ra rppd $ra_x $ra_y w 0.5 l 6.85 nx 6 bar 0 doports 0

proc ra_x {index} {
    global ra_x
    expr {$ra_x + 1.27 + $index * 0.98}
}
set ra_low      [expr {$ra_y + 1.21}]
set ra_high     [expr {$ra_top - 1.21}]
foreach {first pad} [list 0 $ra_low 1 $ra_high 2 $ra_low 3 $ra_high 4 $ra_low] {
    draw metal2 [expr {[ra_x $first] - 0.25}] [expr {$pad - 0.2}] \
        [expr {[ra_x [expr {$first + 1}]] + 0.25}] [expr {$pad + 0.2}]
}

# vdd end up to the band tie row, nc end up to xmrc
set ra_vdd      [ra_x 0]
draw metal2 [expr {$ra_vdd - 0.15}] [expr {$ra_high - 0.2}] [expr {$ra_vdd + 0.15}] 24.45
cut 1 [expr {$ra_vdd - 0.15}] 23.95 [expr {$ra_vdd + 0.15}] 24.45
set nc_x        [ra_x 5]
draw metal2 [expr {$nc_x - 0.15}] [expr {$ra_high - 0.2}] [expr {$nc_x + 0.15}] 25.5

# ============================================================================
# Replica stacks
# ============================================================================
# pull-down pair xmd3 and xmd4 on one vss strip
set down_x      58.6
device md34 sg13_lv_nmos $down_x $down_y w 2 l 0.5 nf 2 \
    topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 doports 0

# vgm stack, xmrs over xmrg with the xg strip running straight between them
set rs_x        63.0
device mrg sg13_lv_nmos [expr {$rs_x - 0.31}] $stack_low w $gm_finger l 0.56 nf 1 \
    topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 doports 0
device mrs sg13_lv_nmos $rs_x $stack_high w 8 l 0.25 nf 2 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0

# vlo stack, xmrl over xrl drawn as two series halves of 4.8 um
set rl_x        67.2
set xrl_x       66.2
set xrl_y       4.8
set xrl_top     [expr {$xrl_y + 7.7}]
device rl rppd $xrl_x $xrl_y w 0.5 l 4.8 nx 2 bar 0 doports 0
device mrl sg13_lv_nmos $rl_x $stack_high w 8 l 0.25 nf 2 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0

# vbf stack, xmrp1 and xmrp2 mirror images about their shared xf drain (rfp
# gate left, rfn gate right) under the four fingers of xmrq
set rq_x        80.0
set rp_x        [expr {$rq_x + 0.32}]
device mrp sg13_lv_nmos $rp_x $stack_low w $gm_finger l 0.56 nf 2 \
    topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 doports 0
device mrq sg13_lv_nmos $rq_x $stack_high w 8 l 0.25 nf 4 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0

set low_strip   [expr {$stack_low + $gm_finger + 0.30}]
set high_strip  [expr {$stack_high + 0.25}]
set head_strip  [expr {$stack_high + 8.11}]

# ---------------------------------------------------------------- vlo bar
# gates of xmrs, xmrl and xmrq, out to the vlo line at the right edge
draw metal1 [expr {$down_x + 1.78}] $vlo_low [expr {$vlo_x + 0.15}] $vlo_high
cut 1 [expr {$vlo_x - 0.15}] $vlo_low [expr {$vlo_x + 0.15}] $vlo_high

# ---------------------------------------------------------------- vgm track
draw metal3 [expr {$down_x + 0.05}] [expr {$vgm_low - 0.4}] [expr {$vgm_x + 0.15}] [expr {$vgm_low + 0.4}]
cut 2 [expr {$vgm_x - 0.15}] [expr {$vgm_low - 0.4}] [expr {$vgm_x + 0.15}] [expr {$vgm_low + 0.4}]

# ---------------------------------------------------------------- xmd3 and xmd4
set down_vgm    [expr {$down_x + 0.15}]
set down_vss    [expr {$down_vgm + $short_pitch}]
set down_vlo    [expr {$down_vss + $short_pitch}]
strip_via $down_vgm [expr {$vgm_low - 0.4}] [expr {$vgm_low + 0.4}]
draw metal1 [expr {$down_vlo - 0.13}] [expr {$down_y + 2.30}] [expr {$down_vlo + 0.13}] $vlo_low
strip_link $down_vss 16.0 16.6
draw metal2 [expr {$down_vss - 0.1}] 0.4 [expr {$down_vss + 0.1}] 16.6

# enb gate bar from the channel
draw metal1 [expr {$down_x + 0.36}] 14.95 [expr {$down_x + 1.70}] [expr {$down_y + 0.23}]
draw metal2 [expr {$down_x - 0.5}] 14.95 [expr {$down_x + 0.7}] 15.35
cut 1 [expr {$down_x + 0.4}] 14.95 [expr {$down_x + 0.7}] 15.35
draw metal2 [expr {$down_x - 0.5}] 14.95 [expr {$down_x - 0.3}] [expr {$enb_track + 0.25}]

# ---------------------------------------------------------------- vgm stack
set rs_vgm      [expr {$rs_x + 0.15}]
set rs_xg       [expr {$rs_vgm + 0.63}]
set rs_right    [expr {$rs_xg + 0.63}]
set rg_vss      [expr {$rs_x - 0.16}]
set rg_gate     [expr {$rs_x + 0.31}]

draw metal1 [expr {$rs_xg - 0.13}] $low_strip [expr {$rs_xg + 0.13}] $high_strip
strip_via $rs_vgm [expr {$vgm_low - 0.4}] [expr {$vgm_low + 0.4}]
strip_via $rs_right [expr {$vgm_low - 0.4}] [expr {$vgm_low + 0.4}]

# xmrg gate from the vgm strip, source down to the tie row
draw metal2 [expr {$rs_right - 0.1}] 4.3 [expr {$rs_right + 0.1}] [expr {$vgm_low + 0.4}]
draw metal2 [expr {$rg_gate - 0.15}] 4.3 [expr {$rs_right + 0.1}] 4.7
draw metal1 [expr {$rg_gate - 0.15}] 4.3 [expr {$rg_gate + 0.15}] [expr {$stack_low + 0.23}]
cut 1 [expr {$rg_gate - 0.15}] 4.3 [expr {$rg_gate + 0.15}] 4.7
strip_link $rg_vss 8.4 9.0
draw metal2 [expr {$rg_vss - 0.1}] 0.4 [expr {$rg_vss + 0.1}] 9.0

# ---------------------------------------------------------------- vlo stack
set rl_vlo      [expr {$rl_x + 0.15}]
set rl_yl       [expr {$rl_vlo + 0.63}]
set rl_right    [expr {$rl_yl + 0.63}]
set xrl_a       [expr {$xrl_x + 1.27}]
set xrl_b       [expr {$xrl_a + 0.98}]
set xrl_high    [expr {$xrl_top - 1.21}]
set xrl_low     [expr {$xrl_y + 1.21}]

# diode drains up to the vlo bar
foreach x [list $rl_vlo $rl_right] {
    draw metal1 [expr {$x - 0.13}] $head_strip [expr {$x + 0.13}] $vlo_low
}

# xrl halves joined at the foot, yl up to the xmrl source, vss to the ring
draw metal2 [expr {$xrl_a - 0.25}] [expr {$xrl_low - 0.2}] [expr {$xrl_b + 0.25}] [expr {$xrl_low + 0.2}]
draw metal2 [expr {$xrl_a - 0.1}] [expr {$xrl_high - 0.2}] [expr {$xrl_a + 0.1}] 13.4
draw metal2 [expr {$xrl_a - 0.1}] 13.0 [expr {$rl_yl + 0.15}] 13.4
draw metal1 [expr {$rl_yl - 0.15}] 13.0 [expr {$rl_yl + 0.15}] 13.4
cut 1 [expr {$rl_yl - 0.15}] 13.0 [expr {$rl_yl + 0.15}] 13.4
draw metal2 [expr {$xrl_b - 0.25}] [expr {$xrl_high - 0.2}] [expr {$xrl_b + 0.25}] [expr {$xrl_high + 0.2}]
draw metal1 [expr {$xrl_b - 0.15}] [expr {$xrl_high - 0.1}] [expr {$xrl_b + 0.15}] [expr {$xrl_top - 0.4}]

# ---------------------------------------------------------------- vbf stack
set rp_vss      [expr {$rp_x + 0.15}]
set rp_xf       [expr {$rp_vss + 0.94}]
set rp_right    [expr {$rp_xf + 0.94}]
set rfp_gate    [expr {$rp_vss + 0.47}]
set rfn_gate    [expr {$rp_xf + 0.47}]

# xf bar under xmrq, the xmrp drain up to it
draw metal1 [expr {$rq_x + 0.02}] [expr {$stack_high - 0.45}] [expr {$rq_x + 2.80}] [expr {$stack_high - 0.15}]
draw metal1 [expr {$rp_xf - 0.13}] $low_strip [expr {$rp_xf + 0.13}] [expr {$stack_high - 0.45}]
foreach index {0 2 4} {
    set x [expr {$rq_x + 0.15 + $index * 0.63}]
    draw metal1 [expr {$x - 0.13}] [expr {$stack_high - 0.15}] [expr {$x + 0.13}] $high_strip
}

# vbf drains to a Metal3 piece and up to the channel
foreach index {1 3} {
    strip_via [expr {$rq_x + 0.15 + $index * 0.63}] 18.6 19.4
}
draw metal3 [expr {$rq_x + 0.68}] 18.6 [expr {$rq_x + 2.14}] 19.4
set rq_vbf      [expr {$rq_x + 0.78}]
draw metal2 [expr {$rq_vbf - 0.1}] 18.6 [expr {$rq_vbf + 0.1}] [expr {$vbf_track + 0.25}]

# xmrp sources to a Metal3 piece and down to the tie row
strip_via $rp_vss 8.4 9.2
strip_via $rp_right 8.4 9.2
draw metal3 [expr {$rp_x - 0.62}] 8.4 [expr {$rp_right + 0.1}] 9.2
draw metal2 [expr {$rp_x - 0.57}] 0.4 [expr {$rp_x - 0.27}] 9.2
cut 2 [expr {$rp_x - 0.57}] 8.4 [expr {$rp_x - 0.27}] 9.2

# rfp and rfn gates down to their tracks
foreach {x track_y} [list $rfp_gate $rfp_track $rfn_gate $rfn_track] {
    draw metal1 [expr {$x - 0.15}] [expr {$track_y - 0.25}] [expr {$x + 0.15}] [expr {$stack_low + 0.23}]
    tower [expr {$x - 0.15}] [expr {$track_y - 0.25}] [expr {$x + 0.15}] [expr {$track_y + 0.25}]
    draw metal3 [expr {$x - 0.15}] [expr {$track_y - 0.25}] $width [expr {$track_y + 0.25}]
}
edge_pin rfp [expr {$width - 1.5}] 1.95 $width 3.45
edge_pin rfn [expr {$width - 1.5}] 3.85 $width 5.35

# ============================================================================
# PMOS band
# ============================================================================
# xmd1, xmcc, xmd2, xmcf, xmrf and xmrc in one row over one tie row
device md1 sg13_lv_pmos 1.5 $band_y w 2 l 0.5 nf 1 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0
device mcc sg13_lv_pmos 3.6 $band_y w 7 l 14 nf 2 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0
device md2 sg13_lv_pmos 33.97 $band_y w 8 l 0.13 nf 1 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0
device mcf sg13_lv_pmos 35.7 $band_y w 10 l 10 nf 1 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0
device mrf sg13_lv_pmos 47.3 $band_y w 10 l 1 nf 3 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0
device mrc sg13_lv_pmos 52.7 $band_y w 8 l 0.2 nf 1 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0

set band_strip  [expr {$band_y + 0.38}]
set tie_top     24.6

# vdd strips down to the tie row
foreach x {1.96 4.06 18.44 32.82 34.43 36.16 46.54 47.76 50.52} {
    draw metal1 [expr {$x - 0.13}] $tie_top [expr {$x + 0.13}] $band_strip
}

# ---------------------------------------------------------------- xmd1
strip_via 2.84 25.5 26.3
draw metal3 2.74 25.5 [expr {$vbp_x + 0.15}] 26.3
cut 2 [expr {$vbp_x - 0.15}] 25.5 [expr {$vbp_x + 0.15}] 26.3
draw metal1 2.17 27.05 2.63 27.45
draw metal2 2.3 [expr {$eni_track - 0.25}] 2.5 27.45
draw metal2 2.25 27.05 2.55 27.45
cut 1 2.25 27.05 2.55 27.45

# ---------------------------------------------------------------- xmcc
draw metal1 4.27 32.05 32.61 32.35
cut 1 [expr {$vbc_x - 0.15}] 32.05 [expr {$vbc_x + 0.15}] 32.35

# ---------------------------------------------------------------- xmd2
# eni climbs beside the drain line to the gate at the head of the finger
draw metal1 34.2 33.05 34.915 33.45
draw metal2 34.25 [expr {$eni_track - 0.25}] 34.45 33.45
draw metal2 34.2 33.05 34.5 33.45
cut 1 34.2 33.05 34.5 33.45
strip_link 34.94 25.5 26.3
draw metal2 34.84 25.5 35.04 35.35
draw metal1 34.79 35.05 35.09 35.35
cut 1 34.79 35.05 35.09 35.35

# ---------------------------------------------------------------- xmcf and xmrf
# one vbf gate bar, which the xmrf drains join between their gates
draw metal1 34.79 35.05 52.1 35.35
foreach x {49.14 51.9} {
    draw metal1 [expr {$x - 0.13}] 34.84 [expr {$x + 0.13}] 35.05
}
cut 1 [expr {$vbf_x - 0.15}] 35.05 [expr {$vbf_x + 0.15}] 35.35

# ---------------------------------------------------------------- xmrc
# vbc strip to the channel and the gate, nc strip to xra
draw metal2 53.06 [expr {$vbc_track - 0.25}] 53.26 33.75
strip_link 53.16 28.0 28.8
draw metal1 53.3 33.21 53.6 33.75
draw metal2 53.06 33.35 53.6 33.75
cut 1 53.3 33.35 53.6 33.75
draw metal2 53.59 25.1 [expr {$nc_x + 0.15}] 25.5
draw metal1 53.59 25.1 53.89 25.5
cut 1 53.59 25.1 53.89 25.5

# ============================================================================
# NMOS decoupling
# ============================================================================
# xmcg under the vgm track and xmcl under the vlo track, each gate reached by
# one short drop from its own track; together they fill the band to the tie
# drop at the right
device mcg sg13_lv_nmos 55.3 $band_y w 10 l 20 nf 1 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0
device mcl sg13_lv_nmos 76.5 $band_y w 10 l 6 nf 1 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0

# strips down to their tie row, which drops to the vss row at the right
foreach x {55.45 75.83 76.65 83.03} {
    draw metal1 [expr {$x - 0.13}] 24.35 [expr {$x + 0.13}] [expr {$band_y + 0.25}]
}
tie_row psubdiff 55.1 23.85 83.8 24.35
draw metal2 83.45 0.4 83.75 24.4
cut 1 83.45 23.8 83.75 24.4

# gates up to the vgm and vlo tracks
foreach {x track_y} [list $gm_cap_x $vgm_track $lo_cap_x $vlo_track] {
    draw metal1 [expr {$x - 0.2}] 34.92 [expr {$x + 0.2}] 35.35
    draw metal2 [expr {$x - 0.15}] 34.95 [expr {$x + 0.15}] [expr {$track_y + 0.4}]
    cut 1 [expr {$x - 0.15}] 34.95 [expr {$x + 0.15}] 35.35
    cut 2 [expr {$x - 0.15}] [expr {$track_y - 0.4}] [expr {$x + 0.15}] [expr {$track_y + 0.4}]
}

# ============================================================================
# PMOS mirror
# ============================================================================
# xmp0 (A), xmp1 (B), xmp2 (C) and xmp3 (D) in units of two fingers round a
# shared drain, mirror-symmetric about the row centre, which puts every
# centroid there. The master's two units sit a quarter in from each end, and
# one dummy finger at each end is shorted to vdd.
set row_x       2.2
set row_gates   34
set units       {B C B A C B C D D C B C A B C B}
device mirror sg13_lv_pmos $row_x $row_y w 8 l 2 nf $row_gates \
    topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 doports 0

proc row_strip {index} {
    global row_x pmos_edge long_pitch
    expr {$row_x + $pmos_edge + $index * $long_pitch}
}
set row_bar_low  [expr {$row_y - 0.07}]
set row_bar_high [expr {$row_y + 0.23}]
set row_low      [expr {$row_y + 0.44}]
set row_high     [expr {$row_y + 8.30}]
set vdd_low      44.45

# vbp gate bar over every active gate
draw metal1 [expr {[row_strip 1] + 0.21}] $row_bar_low [expr {[row_strip 33] - 0.21}] $row_bar_high
cut 1 [expr {$vbp_x - 0.15}] $row_bar_low [expr {$vbp_x + 0.15}] $row_bar_high

# dummy gates to the end strips
foreach {strip sign} [list 0 1 $row_gates -1] {
    set x [row_strip $strip]
    draw metal1 [expr {$x - 0.13}] $row_bar_low [expr {$x + 0.13}] $row_low
    draw metal1 [expr {min($x - 0.13, $x + $sign * 2.17)}] $row_bar_low \
        [expr {max($x + 0.13, $x + $sign * 2.17)}] $row_bar_high
}

# sources up to the vdd bar
set sources [list 0 $row_gates]
for {set strip 1} {$strip < $row_gates} {incr strip 2} {
    lappend sources $strip
}
foreach strip $sources {
    set x [row_strip $strip]
    draw metal1 [expr {$x - 0.13}] $row_high [expr {$x + 0.13}] $vdd_low
}

# master drains to the gate bar, the others to their tracks
array set unit_track [list B $vgm_track C $vlo_track D $ref_track]
set unit 0
foreach device $units {
    set x [row_strip [expr {2 * $unit + 2}]]
    if {$device eq "A"} {
        draw metal1 [expr {$x - 0.13}] $row_bar_high [expr {$x + 0.13}] $row_low
    } else {
        set y $unit_track($device)
        strip_via $x [expr {$y - 0.4}] [expr {$y + 0.4}]
    }
    incr unit
}

# drain tracks, Metal3 0.8 um
draw metal3 [expr {[row_strip 2] - 0.1}] [expr {$vgm_track - 0.4}] $width [expr {$vgm_track + 0.4}]
draw metal3 [expr {[row_strip 4] - 0.1}] [expr {$vlo_track - 0.4}] $width [expr {$vlo_track + 0.4}]
draw metal3 [expr {$ref_x - 0.15}] [expr {$ref_track - 0.4}] [expr {[row_strip 18] + 0.1}] [expr {$ref_track + 0.4}]

# ============================================================================
# Wells and ties
# ============================================================================
draw nwell 0.6 23.6 54.4 45.6
draw nwell 54.4 35.4 84.4 45.6
draw nwell 0.6 20.2 5.0 23.6

# nwell ties under the vdd bar and along the band foot
tie_row nsubdiff 2.6 44.75 83.9 45.25
draw metal1 0.8 $vdd_low 84.3 47.9
tie_row nsubdiff 0.95 23.95 54.05 24.45
draw metal1 0.8 23.9 54.1 $tie_top

# substrate tie row under the vss rail
tie_row psubdiff 0.3 $tie_y 85.7 [expr {$tie_y + 0.6}]
draw metal1 0.25 0.2 85.75 1.5
tower 0.5 0.4 85.5 1.4

# guard rings of the resistors to the tie row
foreach x [list [expr {$chain_x + 1.0}] [expr {$ra_x + 2.0}]] {
    draw metal1 $x 1.4 [expr {$x + 1.0}] [expr {$mirror_y + 0.6}]
}
draw metal1 [expr {$xrl_x + 1.0}] 1.4 [expr {$xrl_x + 2.0}] [expr {$xrl_y + 0.6}]

# EXTBlock 0.18 um round the poly (Rppd.d), and the pSD of a first write
set markers {}
foreach {x1 y1 x2 y2} [list \
        $chain_x $chain_y [expr {$chain_x + 31.32}] $chain_top \
        $ra_x    $ra_y    [expr {$ra_x + 7.44}]     $ra_top \
        $xrl_x   $xrl_y   [expr {$xrl_x + 3.52}]    $xrl_top] {
    lappend markers 111 [expr {$x1 + 0.84}] [expr {$y1 + 0.84}] [expr {$x2 - 0.84}] [expr {$y2 - 0.84}]
    lappend markers 14  [expr {$x1 + 0.28}] [expr {$y1 + 0.28}] [expr {$x2 - 0.28}] [expr {$y2 - 0.28}]
}
marker_cell mixer_bias mixer_bias_implant $markers

# ============================================================================
# Channel
# ============================================================================
# enb, eni, vbc and vbf tracks, Metal3 0.5 um
draw metal3 2.15 [expr {$enb_track - 0.25}] [expr {$down_x - 0.2}] [expr {$enb_track + 0.25}]
foreach x [list $enb_x [expr {$down_x - 0.4}]] {
    link 2 [expr {$x - 0.15}] [expr {$enb_track - 0.25}] [expr {$x + 0.15}] [expr {$enb_track + 0.25}]
}

draw metal3 2.2 [expr {$eni_track - 0.25}] 34.65 [expr {$eni_track + 0.25}]
foreach x [list 2.4 $eni_x 34.35] {
    link 2 [expr {$x - 0.15}] [expr {$eni_track - 0.25}] [expr {$x + 0.15}] [expr {$eni_track + 0.25}]
}

draw metal3 [expr {$vbc_drain - 0.15}] [expr {$vbc_track - 0.25}] 53.31 [expr {$vbc_track + 0.25}]
draw metal2 [expr {$vbc_drain - 0.15}] [expr {$vbc_track - 0.25}] [expr {$vbc_x + 0.15}] [expr {$vbc_track + 0.25}]
cut 2 [expr {$vbc_drain - 0.15}] [expr {$vbc_track - 0.25}] [expr {$vbc_x + 0.15}] [expr {$vbc_track + 0.25}]
link 2 53.01 [expr {$vbc_track - 0.25}] 53.31 [expr {$vbc_track + 0.25}]

draw metal3 [expr {$vbf_x - 0.15}] [expr {$vbf_track - 0.25}] [expr {$rq_vbf + 0.1}] [expr {$vbf_track + 0.25}]
cut 2 [expr {$vbf_x - 0.15}] [expr {$vbf_track - 0.25}] [expr {$vbf_x + 0.15}] [expr {$vbf_track + 0.25}]
link 2 [expr {$rq_vbf - 0.15}] [expr {$vbf_track - 0.25}] [expr {$rq_vbf + 0.15}] [expr {$vbf_track + 0.25}]

# ============================================================================
# Vertical lines
# ============================================================================
# vbp, vbc, vcmref and vbf rise to their top pins between the mirror strips
set pin_low     [expr {$height - 1.5}]
foreach {name x bottom} [list vbp $vbp_x 12.6 vbc $vbc_x [expr {$vbc_track - 0.25}] \
        vcmref $ref_x [expr {$high_pad - 0.2}] vbf $vbf_x [expr {$vbf_track - 0.25}]] {
    draw metal2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$height - 0.2}]
    cut 2 [expr {$x - 0.15}] [expr {$pin_low + 0.2}] [expr {$x + 0.15}] [expr {$height - 0.2}]
    edge_pin $name [expr {$x - 0.75}] $pin_low [expr {$x + 0.75}] $height
}
cut 2 [expr {$ref_x - 0.15}] [expr {$ref_track - 0.4}] [expr {$ref_x + 0.15}] [expr {$ref_track + 0.4}]

# vgm and vlo down the right edge
draw metal2 [expr {$vgm_x - 0.15}] [expr {$vgm_low - 0.4}] [expr {$vgm_x + 0.15}] [expr {$vgm_track + 0.4}]
cut 2 [expr {$vgm_x - 0.15}] [expr {$vgm_track - 0.4}] [expr {$vgm_x + 0.15}] [expr {$vgm_track + 0.4}]
draw metal2 [expr {$vlo_x - 0.15}] $vlo_low [expr {$vlo_x + 0.15}] [expr {$vlo_track + 0.4}]
cut 2 [expr {$vlo_x - 0.15}] [expr {$vlo_track - 0.4}] [expr {$vlo_x + 0.15}] [expr {$vlo_track + 0.4}]
edge_pin vgm [expr {$width - 1.5}] [expr {$vgm_track - 0.75}] $width [expr {$vgm_track + 0.75}]
edge_pin vlo [expr {$width - 1.5}] [expr {$vlo_track - 0.75}] $width [expr {$vlo_track + 0.75}]

# band tie row up to the vdd bar at the left edge
draw metal2 0.9 23.95 1.3 47.75
cut 1 0.9 23.95 1.3 24.55

# ============================================================================
# Rails
# ============================================================================
# vss along the foot
draw metal3 0 0 $width 1.6
edge_pin vss 0 0 $width 1.6

# vdd along the head, broken round the four top pins
set rail_low    [expr {$height - 1.6}]
set edges       [list 0]
foreach x [list $vbp_x $vbc_x $ref_x $vbf_x] {
    lappend edges [expr {$x - 1.05}] [expr {$x + 1.05}]
}
lappend edges $width
foreach {x1 x2} $edges {
    edge_pin vdd $x1 $rail_low $x2 $height
    tower [expr {max($x1 + 0.3, 1.0)}] [expr {$rail_low + 0.15}] [expr {min($x2 - 0.3, 84.0)}] [expr {$height - 0.45}]
}
