# ----------------------------------------------------------------------------
# mixer_cmfb.tcl    Common-mode OTA, compensation and parking switch
# ----------------------------------------------------------------------------
start_cell mixer_cmfb

# ============================================================================
# Floorplan
# ============================================================================
set width   40.0
set centre  20.0
set ynmos   2.8
set ypair   9.0
set ymcc    18.8
set ytail   30.4
set top     [expr {$ytail + 8.7}]

set xpair   [expr {$centre - 4.86}]
set xmcc    [expr {$centre - 16.03}]
set xtail   [expr {$centre - 12.36}]
set xdummy1 16.19
set xmirror 18.47
set xdummy2 22.13
set xmp     26.0
set xmi2    30.0
set xmi1    32.5
set xdiode  35.4
set ydiode  6.0

# ============================================================================
# Devices
# ============================================================================

# tail, dummy and eight 8u fingers, dummy
device m5 sg13_lv_pmos $xtail $ytail w 8 l 2 nf 10 guard 0 topc 0 viagate 0

# compensation capacitor, three 10u by 10u fingers
device mcc sg13_lv_pmos $xmcc $ymcc w 10 l 10 nf 3 guard 0 topc 0 viagate 0

# input pair in the tail well, dummy, units A B B A of two 5u fingers, dummy
# common centroid; A (M1) gates are strapped at the head, B (M2) at the foot
device mpair sg13_lv_pmos $xpair $ypair w 5 l 0.5 nf 10 guard 0 viagate 0

# mirror, M3 and M4 share the source stripe; separate dummies at both ends
device m34 sg13_lv_nmos $xmirror $ynmos w 2 l 1 nf 2 guard 0 botc 0 viagate 0
device mdl sg13_lv_nmos $xdummy1 $ynmos w 2 l 1 nf 1 guard 0 botc 0 viagate 0
device mdr sg13_lv_nmos $xdummy2 $ynmos w 2 l 1 nf 1 guard 0 botc 0 viagate 0

# parking switch and enable inverter
device mp  sg13_lv_nmos $xmp  $ynmos w 1 l 0.5 nf 1 guard 0 botc 0 viagate 0
device mi2 sg13_lv_nmos $xmi2 $ynmos w 0.5 l 0.5 nf 1 guard 0 botc 0 viagate 0
device mi1 sg13_lv_pmos $xmi1 $ynmos w 1 l 0.5 nf 1 guard 0 topc 0 viagate 0

# en antenna diode, anode on en, cathode its own well, tied to vdd
device dant dpantenna $xdiode $ydiode w 0.78 l 0.78

# ============================================================================
# Wells and ties
# ============================================================================

# vdd well: M5, MCC; ties at the sides and under MCC
rect nwell  2.5 17.1 37.5 $top
rect nsd    2.9 17.5 3.4 [expr {$top - 3.2}]
rect nsd    36.6 17.5 37.1 [expr {$top - 3.2}]
rect nsd    2.9 17.5 37.1 18.0
rect nsc    3.0 17.6 3.3 [expr {$top - 3.3}]
rect nsc    36.7 17.6 37.0 [expr {$top - 3.3}]
rect nsc    3.5 17.6 36.5 17.9
rect metal1 2.9 17.45 3.4 [expr {$top - 0.2}]
rect metal1 36.6 17.45 37.1 [expr {$top - 0.2}]
rect metal1 2.9 17.45 39.2 18.05
foreach x {2.95 36.65} {
    rect via1   $x [expr {$top - 2.8}] [expr {$x + 0.4}] [expr {$top - 0.3}]
    rect metal2 $x [expr {$top - 2.8}] [expr {$x + 0.4}] [expr {$top - 0.3}]
    rect via2   $x [expr {$top - 2.8}] [expr {$x + 0.4}] [expr {$top - 0.3}]
}

# tail well: the pair and its ties, which join the end stripes
rect nwell  13.95 [expr {$ypair - 0.35}] 26.05 [expr {$ypair + 6.1}]
foreach x {14.35 25.15} {
    rect nsd    $x [expr {$ypair + 0.4}] [expr {$x + 0.5}] [expr {$ypair + 5.3}]
    rect nsc    [expr {$x + 0.1}] [expr {$ypair + 0.5}] [expr {$x + 0.4}] [expr {$ypair + 5.2}]
    rect metal1 $x [expr {$ypair + 0.4}] [expr {$x + 0.5}] [expr {$ypair + 5.3}]
}
rect metal1 14.35 [expr {$ypair + 3.6}] [expr {$xpair + 0.61}] [expr {$ypair + 4.4}]
rect metal1 [expr {$xpair + 9.11}] [expr {$ypair + 3.6}] 25.65 [expr {$ypair + 4.4}]

# vdd island for MI1, fed down the right edge from the vdd well tie
rect nwell  32.1 2.4 35.7 4.9
rect nsd    34.8 3.0 35.3 4.4
rect nsc    34.9 3.1 35.2 4.3
rect metal1 34.8 3.0 35.3 4.4
rect metal1 [expr {$xmi1 + 1.19}] 3.5 39.2 3.9
rect metal1 38.6 3.5 39.2 18.05

# substrate tie under the vss rail
rect psd    0.6 0.4 39.4 0.9
rect psc    0.7 0.5 39.3 0.8
rect metal1 0.4 0.3 39.6 1.95

# ============================================================================
# Rails
# ============================================================================

# vdd rail, 3.0 um of Metal3 for 40 uA
rect metal3 0 [expr {$top - 3.0}] $width $top

# vss rail, 2.0 um of Metal3
rect metal3 0 0 $width 2.0
vias 1 3 0.6 1.15 39.4 1.85

# ============================================================================
# Tail source
# ============================================================================
proc tailstripe {k} {
    global xtail
    return [expr {$xtail + 0.36 + 2.38 * $k}]
}

# sources and end stripes to the rail, drains to the tail band
foreach k {0 1 3 5 7 9 10} {
    rect via2 [tailstripe $k] [expr {$ytail + 6.0}] [expr {[tailstripe $k] + 0.2}] [expr {$ytail + 8.2}]
}
foreach k {2 4 6 8} {
    rect via2 [tailstripe $k] [expr {$ytail + 1.6}] [expr {[tailstripe $k] + 0.2}] [expr {$ytail + 2.9}]
}
rect metal3 [expr {[tailstripe 2] - 0.05}] [expr {$ytail + 1.5}] [expr {[tailstripe 8] + 0.25}] [expr {$ytail + 3.0}]

# gates to vbp, dummy gates to their end stripes
rect metal1 [expr {$xtail + 3.05}] [expr {$ytail + 0.045}] [expr {$xtail + 21.67}] [expr {$ytail + 0.255}]
foreach {x1 x2 x3} [list [expr {$xtail + 0.31}] [expr {$xtail + 0.61}] [expr {$xtail + 2.63}] \
                         [expr {$xtail + 24.11}] [expr {$xtail + 24.41}] [expr {$xtail + 22.09}]] {
    rect metal1 $x1 [expr {$ytail + 0.045}] $x2 [expr {$ytail + 0.5}]
    rect metal1 [expr {min($x1, $x3)}] [expr {$ytail + 0.045}] [expr {max($x2, $x3)}] [expr {$ytail + 0.255}]
}
rect metal1 [expr {$centre - 0.35}] [expr {$ytail - 1.0}] [expr {$centre + 0.35}] [expr {$ytail + 0.255}]
vias 1 3 [expr {$centre - 0.3}] [expr {$ytail - 0.95}] [expr {$centre + 0.3}] [expr {$ytail - 0.35}]
rect metal3 0 [expr {$ytail - 1.0}] [expr {$centre + 0.3}] [expr {$ytail - 0.3}]

# tail link down to the pair, 0.4 um of Metal2 for 40 uA
rect metal2 26.3 [expr {$ypair + 2.0}] 26.7 [expr {$ytail + 3.0}]
rect via2   26.3 [expr {$ytail + 1.6}] 26.7 [expr {$ytail + 2.9}]
rect via2   26.3 [expr {$ypair + 2.1}] 26.7 [expr {$ypair + 3.3}]

# ============================================================================
# Compensation capacitor
# ============================================================================

# source, drain and well stripes to the side ties
rect metal1 2.9 [expr {$ymcc + 5.0}] 37.1 [expr {$ymcc + 5.6}]

# gate strap to cm_out, joined to the cm_out link
rect metal1 [expr {$xmcc + 0.67}] [expr {$ymcc + 0.045}] [expr {$xmcc + 31.39}] [expr {$ymcc + 0.255}]
rect metal1 12.7 [expr {$ymcc - 0.5}] 13.3 [expr {$ymcc + 0.255}]
rect via1   12.8 [expr {$ymcc - 0.4}] 13.2 [expr {$ymcc + 0.0}]
rect metal2 12.8 6.0 13.2 [expr {$ymcc + 0.1}]
rect via2   12.8 6.1 13.2 6.7

# ============================================================================
# Input pair
# ============================================================================
proc pairstripe {k} {
    global xpair
    return [expr {$xpair + 0.36 + 0.88 * $k}]
}

# sources and end stripes to the tail band
foreach k {0 1 3 5 7 9 10} {
    rect via2 [pairstripe $k] [expr {$ypair + 2.1}] [expr {[pairstripe $k] + 0.2}] [expr {$ypair + 3.3}]
}
rect metal3 [expr {$xpair + 0.31}] [expr {$ypair + 2.0}] 26.7 [expr {$ypair + 3.4}]

# drains down on Metal2: A to the dl band, B to the cm_out band
foreach k {2 8} {
    rect metal2 [pairstripe $k] 7.2 [expr {[pairstripe $k] + 0.2}] [expr {$ypair + 0.5}]
    rect via2   [pairstripe $k] 7.3 [expr {[pairstripe $k] + 0.2}] 7.9
}
foreach k {4 6} {
    rect metal2 [pairstripe $k] 6.0 [expr {[pairstripe $k] + 0.2}] [expr {$ypair + 0.5}]
    rect via2   [pairstripe $k] 6.1 [expr {[pairstripe $k] + 0.2}] 6.7
}

# B gates at the foot to vcmref
rect metal1 [expr {$xpair + 3.31}] [expr {$ypair + 0.045}] [expr {$xpair + 6.41}] [expr {$ypair + 0.255}]
rect metal1 [expr {$centre - 0.3}] [expr {$ypair - 0.7}] [expr {$centre + 0.3}] [expr {$ypair + 0.255}]
vias 1 3 [expr {$centre - 0.25}] [expr {$ypair - 0.65}] [expr {$centre + 0.25}] [expr {$ypair - 0.15}]
rect metal3 0 [expr {$ypair - 0.7}] [expr {$centre + 0.25}] [expr {$ypair - 0.1}]

# A gates at the head, two groups joined on Metal2, to cm_sense
foreach x1 [list [expr {$xpair + 1.55}] [expr {$xpair + 6.83}]] {
    rect metal1 $x1 [expr {$ypair + 5.49}] [expr {$x1 + 1.34}] [expr {$ypair + 6.25}]
    rect via1   [expr {$x1 + 0.26}] [expr {$ypair + 5.8}] [expr {$x1 + 1.06}] [expr {$ypair + 6.2}]
}
rect metal2 [expr {$xpair + 1.81}] [expr {$ypair + 5.75}] [expr {$xpair + 7.89}] [expr {$ypair + 6.25}]
rect via2   [expr {$xpair + 1.81}] [expr {$ypair + 5.8}] [expr {$xpair + 2.61}] [expr {$ypair + 6.2}]
rect metal3 0 [expr {$ypair + 5.75}] [expr {$xpair + 2.61}] [expr {$ypair + 6.25}]

# dummy gates to their end stripes at both ends
foreach {x1 x2 x3} [list [expr {$xpair + 0.31}] [expr {$xpair + 0.61}] [expr {$xpair + 1.13}] \
                         [expr {$xpair + 9.11}] [expr {$xpair + 9.41}] [expr {$xpair + 8.59}]] {
    rect metal1 $x1 [expr {$ypair + 0.045}] $x2 [expr {$ypair + 0.5}]
    rect metal1 [expr {min($x1, $x3)}] [expr {$ypair + 0.045}] [expr {max($x2, $x3)}] [expr {$ypair + 0.255}]
    rect metal1 $x1 [expr {$ypair + 5.2}] $x2 [expr {$ypair + 5.695}]
    rect metal1 [expr {min($x1, $x3)}] [expr {$ypair + 5.485}] [expr {max($x2, $x3)}] [expr {$ypair + 5.695}]
}

# the far pads of each gate pair joined too, for Metal1 area
rect metal1 [expr {$xpair + 1.55}] [expr {$ypair + 0.045}] [expr {$xpair + 2.89}] [expr {$ypair + 0.255}]
rect metal1 [expr {$xpair + 6.83}] [expr {$ypair + 0.045}] [expr {$xpair + 8.17}] [expr {$ypair + 0.255}]
rect metal1 [expr {$xpair + 3.31}] [expr {$ypair + 5.485}] [expr {$xpair + 6.41}] [expr {$ypair + 5.695}]

# ============================================================================
# Mirror, parking switch and inverter
# ============================================================================

# sources down to the substrate tie
foreach x [list [expr {$xmirror + 1.38}] $xdummy1 [expr {$xdummy2 + 1.38}] $xmp $xmi2] {
    rect metal1 $x 1.9 [expr {$x + 0.3}] [expr {$ynmos + 0.3}]
}

# dummies shorted at their head
foreach x [list $xdummy1 $xdummy2] {
    rect metal1 $x [expr {$ynmos + 1.9}] [expr {$x + 1.68}] [expr {$ynmos + 2.5}]
}

# M3 diode: both gates to the dl drain stripe
rect metal1 $xmirror [expr {$ynmos + 2.3}] [expr {$xmirror + 2.7}] [expr {$ynmos + 2.5}]
rect metal1 $xmirror [expr {$ynmos + 2.0}] [expr {$xmirror + 0.3}] [expr {$ynmos + 2.5}]

# dl and cm_out bands, drains up on Metal2
rect metal3 16.9 7.2 23.0 8.0
rect metal3 0 6.0 27.2 6.8
rect metal2 [expr {$xmirror + 0.05}] [expr {$ynmos + 0.21}] [expr {$xmirror + 0.25}] 8.0
rect via2   [expr {$xmirror + 0.05}] 7.3 [expr {$xmirror + 0.25}] 7.9
rect metal2 [expr {$xmirror + 2.81}] [expr {$ynmos + 0.21}] [expr {$xmirror + 3.01}] 6.8
rect via2   [expr {$xmirror + 2.81}] 6.1 [expr {$xmirror + 3.01}] 6.7
rect metal2 [expr {$xmp + 0.93}] [expr {$ynmos + 0.21}] [expr {$xmp + 1.13}] 6.8
rect via2   [expr {$xmp + 0.93}] 6.1 [expr {$xmp + 1.13}] 6.7

# enb band: inverter drains and the switch gate
rect metal3 25.55 4.45 33.2 5.15
rect metal2 [expr {$xmi2 + 0.93}] [expr {$ynmos + 0.21}] [expr {$xmi2 + 1.13}] 5.15
rect via2   [expr {$xmi2 + 0.93}] 4.55 [expr {$xmi2 + 1.13}] 5.05
rect metal2 [expr {$xmi1 + 0.36}] [expr {$ynmos + 0.4}] [expr {$xmi1 + 0.56}] 5.15
rect via2   [expr {$xmi1 + 0.36}] 4.55 [expr {$xmi1 + 0.56}] 5.05
rect metal1 25.6 [expr {$ynmos + 1.32}] [expr {$xmp + 0.82}] [expr {$ynmos + 1.52}]
rect metal1 25.6 [expr {$ynmos + 1.32}] 26.1 5.1
vias 1 3 25.6 4.55 26.1 5.05

# MI2 source stripe lengthened, since its own Metal2 is below the minimum area
rect metal2 [expr {$xmi2 + 0.05}] 2.4 [expr {$xmi2 + 0.25}] [expr {$ynmos + 0.65}]

# en: inverter gates, under MI1 to its foot pad
rect metal1 [expr {$xmi2 + 0.36}] [expr {$ynmos + 0.82}] 31.8 [expr {$ynmos + 1.02}]
rect metal1 31.6 2.85 31.8 [expr {$ynmos + 1.02}]
rect metal1 31.5 2.3 32.1 2.9
rect metal1 31.6 2.85 [expr {$xmi1 + 1.13}] 3.05
vias 1 3 31.55 2.35 32.05 2.85
rect metal3 0 2.3 32.05 2.9

# ============================================================================
# Antenna diode on en
# ============================================================================
# The generator's box is its well, 2.42 um square around the diode
set xdc [expr {$xdiode + 1.21}]
set ydc [expr {$ydiode + 1.21}]

# The ring's own Metal1 has no enclosure of its contacts, so it is widened
# by 0.05 um on both sides (M1.c1)
rect metal1 [expr {$xdc - 0.88}] [expr {$ydc - 0.88}] [expr {$xdc + 0.88}] [expr {$ydc - 0.62}]
rect metal1 [expr {$xdc - 0.88}] [expr {$ydc + 0.62}] [expr {$xdc + 0.88}] [expr {$ydc + 0.88}]
rect metal1 [expr {$xdc - 0.88}] [expr {$ydc - 0.88}] [expr {$xdc - 0.62}] [expr {$ydc + 0.88}]
rect metal1 [expr {$xdc + 0.62}] [expr {$ydc - 0.88}] [expr {$xdc + 0.88}] [expr {$ydc + 0.88}]

# well ring to the vdd feed at the right edge
rect metal1 [expr {$xdc + 0.8}] [expr {$ydc - 0.2}] 38.7 [expr {$ydc + 0.2}]

# anode pad up to Metal3, down to the en track, which runs on past the inverter
rect via2   [expr {$xdc - 0.25}] [expr {$ydc - 0.3}] [expr {$xdc + 0.25}] [expr {$ydc + 0.3}]
rect metal3 [expr {$xdc - 0.3}] 2.3 [expr {$xdc + 0.3}] [expr {$ydc + 0.36}]
rect metal3 31.55 2.3 [expr {$xdc + 0.3}] 2.9

# ============================================================================
# Ports
# ============================================================================
pin metal3 0 14.2 1.6 15.8 cm_sense
pin metal3 0 [expr {$ypair - 1.2}] 1.6 [expr {$ypair + 0.4}] vcmref
pin metal3 0 5.6 1.6 7.2 cm_out
pin metal3 0 [expr {$ytail - 1.45}] 1.6 [expr {$ytail + 0.15}] vbp
pin metal3 0 2.3 1.6 3.9 en
pin metal3 0 [expr {$top - 3.0}] $width $top vdd
pin metal3 0 0 $width 2.0 vss
