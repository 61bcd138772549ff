# ----------------------------------------------------------------------------
# mixer_fold.tcl    Folding sources, cascodes, trim sinks and IF loads
# ----------------------------------------------------------------------------

# Rectangle and its mirror image about the vertical centre line
proc pair {layer x1 y1 x2 y2} {
    global width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

start_cell mixer_fold

# ============================================================================
# Floorplan
# ============================================================================
set width     61.02
set centre    [expr {$width / 2.0}]
set yresistor 2.6
set ysink     25.6
set ycascode  34.5
set yfoldlow  [expr {$ycascode + 9.7}]
set yfoldhigh [expr {$yfoldlow + 12.08}]
set top       [expr {$yfoldhigh + 11.9}]

set pitch     1.38
set step      2.6
set xfold     5.9
set xcascode  [expr {$centre - 15.34}]
set xsink     [expr {$centre - 7.34}]

# ============================================================================
# Devices
# ============================================================================

# fold sources, two rows on one grid of 36 stripe positions (k = 0 to 35)
# lower row: dummy, two-finger units B A B A ... B A, dummy, in two islands
# upper row: dummy, 7 units, MF1 single | MF2 single, 7 units, dummy
# Each row swaps MF1 and MF2 in its mirror image, and together the rows put
# both centroids within 0.25 um of the centre line. The upper row leaves
# k = 17 and 18 open, so the lower row's end sources reach the rail there.
device mfb1 sg13_lv_pmos $xfold $yfoldlow w 10 l 1 nf 17 guard 0 topc 0 viagate 0
device mfb2 sg13_lv_pmos [expr {$xfold + 18 * $pitch}] $yfoldlow w 10 l 1 nf 17 guard 0 topc 0 viagate 0
device mft1 sg13_lv_pmos $xfold $yfoldhigh w 10 l 1 nf 16 guard 0 botc 0 viagate 0
device mft2 sg13_lv_pmos [expr {$xfold + 19 * $pitch}] $yfoldhigh w 10 l 1 nf 16 guard 0 botc 0 viagate 0

# cascodes, dummy and ten two-finger units A B B A B A B A A B, dummy
# mirror-swapped, centroids 0.26 um apart
set cascodeunits {D A B B A B A B A A B D}
for {set index 0} {$index < 12} {incr index} {
    device mc$index sg13_lv_pmos [expr {$xcascode + $index * $step}] $ycascode \
        w 8 l 0.2 nf 2 guard 0 topc 0 viagate 0
}

# trim sinks, dummy and single fingers A B A B, dummy, mirror-swapped
set sinkunits {D A B A B D}
for {set index 0} {$index < 6} {incr index} {
    device mt$index sg13_lv_nmos [expr {$xsink + $index * $step}] $ysink \
        w 5 l 1 nf 1 guard 0 botc 0 viagate 0
}

# resistors, dummy RS1 x4 | RL1 RL2 | RS2 x4 dummy, mirror-swapped
# RS is four series segments of 14.75u; RL is centred on the RS height
set xsense {}
for {set index 0} {$index < 5} {incr index} {
    lappend xsense [expr {$centre - 7.75 + $index}]
}
foreach x $xsense name {d1 s1d s1c s1b s1a} {
    device r$name rppd $x $yresistor w 0.5 l 14.75 bar 0 guard 0
    set mirrored [expr {$width - $x - 0.5}]
    device r[string map {d1 d2 s1 s2} $name] rppd $mirrored $yresistor w 0.5 l 14.75 bar 0 guard 0
}
set yload [expr {$yresistor + 0.725}]
device rl1 rppd [expr {$centre - 2.25}] $yload w 2 l 13.3 bar 0 guard 0
device rl2 rppd [expr {$centre + 0.25}] $yload w 2 l 13.3 bar 0 guard 0

# ============================================================================
# Wells and ties
# ============================================================================
rect nwell 4.6 [expr {$ycascode - 2.3}] [expr {$width - 4.6}] $top

# nwell ties: sides, under the cascodes and between the fold rows
pair nsd    5.0 [expr {$ycascode - 1.9}] 5.6 [expr {$yfoldhigh + 8.5}]
pair nsc    5.1 [expr {$ycascode - 1.8}] 5.5 [expr {$yfoldhigh + 8.4}]
pair metal1 5.0 [expr {$ycascode - 1.95}] 5.6 [expr {$yfoldhigh + 11.8}]
foreach y [list [expr {$ycascode - 1.9}] [expr {$yfoldlow + 11.13}]] {
    rect nsd    5.0 $y [expr {$width - 5.0}] [expr {$y + 0.5}]
    rect nsc    5.1 [expr {$y + 0.1}] [expr {$width - 5.1}] [expr {$y + 0.4}]
    rect metal1 5.0 [expr {$y - 0.05}] [expr {$width - 5.0}] [expr {$y + 0.55}]
}
pair via1   5.05 [expr {$yfoldhigh + 9.0}] 5.55 [expr {$yfoldhigh + 11.7}]
pair metal2 5.05 [expr {$yfoldhigh + 9.0}] 5.55 [expr {$yfoldhigh + 11.7}]
pair via2   5.05 [expr {$yfoldhigh + 9.0}] 5.55 [expr {$yfoldhigh + 11.7}]

# substrate ties under the vss rail and between the resistors and the trim sinks
rect psd    3.2 0.4 [expr {$width - 3.2}] 0.9
rect psc    3.3 0.5 [expr {$width - 3.3}] 0.8
rect metal1 3.0 0.3 [expr {$width - 3.0}] 1.95
rect psd    6.0 21.8 [expr {$width - 6.0}] 22.3
rect psc    6.1 21.9 [expr {$width - 6.1}] 22.2
rect metal1 6.0 21.7 [expr {$width - 6.0}] 22.4
pair metal1 6.0 0.3 6.8 22.4

# ============================================================================
# Rails and trunks
# ============================================================================

# vdd rail, 3.3 um of Metal3 for 2.5 mA at 2 mA/um (SG13G2 Process Specification, 2.15)
rect metal3 0 [expr {$top - 3.3}] $width $top

# vss rail, 2.0 um of Metal3 for 0.6 mA at 2 mA/um
rect metal3 2.8 0 [expr {$width - 2.8}] 2.0
vias 1 3 3.2 1.15 [expr {$width - 3.2}] 1.85

# na and nb trunks, 2.0 um of Metal2 for 1.4 mA at 2 mA/um, 12 Via2 at 0.4 mA to the pins
pair metal2 0.4 0 2.4 [expr {$yfoldhigh + 5.6}]
pair metal3 0.4 0 2.4 2.0
pair via2   0.6 0.2 1.8 1.8

# ifp and ifn trunks, 1.0 um of Metal2 for 0.2 mA at 2 mA/um
pair metal2 3.0 18.8 4.0 [expr {$ycascode + 4.5}]

# ============================================================================
# Fold sources
# ============================================================================

# Metal2 stripe at grid position k
proc foldstripe {k} {
    global xfold pitch
    return [expr {$xfold + 0.36 + $k * $pitch}]
}

# drains of each row: grid position and device
set lower {2 B 4 A 6 B 8 A 10 B 12 A 14 B 16 A 19 B 21 A 23 B 25 A 27 B 29 A 31 B 33 A}
set upper {2 A 4 B 6 A 8 B 10 A 12 B 14 A 16 A 19 B 21 B 23 A 25 B 27 A 29 B 31 A 33 B}

# lower row sources up to the upper row, and k = 17, 18 up to the rail
foreach k {0 1 3 5 7 9 11 13 15 20 22 24 26 28 30 32 34 35} {
    rect metal2 [foldstripe $k] [expr {$yfoldlow + 10.2}] [expr {[foldstripe $k] + 0.2}] [expr {$yfoldhigh + 0.5}]
}
foreach k {17 18} {
    rect metal2 [foldstripe $k] [expr {$yfoldlow + 10.2}] [expr {[foldstripe $k] + 0.2}] [expr {$yfoldhigh + 10.25}]
}

# upper row sources and end stripes to the rail
foreach k {0 1 3 5 7 9 11 13 15 17 18 20 22 24 26 28 30 32 34 35} {
    rect via2 [foldstripe $k] [expr {$yfoldhigh + 8.7}] [expr {[foldstripe $k] + 0.2}] [expr {$yfoldhigh + 10.2}]
}

# na and nb bands, 2.0 um of Metal3 for 0.7 mA per row at 2 mA/um, 12 Via2 to each trunk
# four Via2 at 0.4 mA on each drain stripe, which carries 80 uA
foreach {y drains} [list $yfoldlow $lower $yfoldhigh $upper] {
    set east 0
    set west $width
    foreach {k side} $drains {
        if {$side eq "A"} {
            set y1 [expr {$y + 1.0}]
            set east [expr {max($east, [foldstripe $k] + 0.35)}]
        } else {
            set y1 [expr {$y + 3.6}]
            set west [expr {min($west, [foldstripe $k] - 0.15)}]
        }
        rect via2 [foldstripe $k] [expr {$y1 + 0.1}] [expr {[foldstripe $k] + 0.2}] [expr {$y1 + 1.9}]
    }
    rect metal3 0.4 [expr {$y + 1.0}] $east [expr {$y + 3.0}]
    rect via2   0.6 [expr {$y + 1.1}] 1.8 [expr {$y + 2.9}]
    rect metal3 $west [expr {$y + 3.6}] [expr {$width - 0.4}] [expr {$y + 5.6}]
    rect via2   [expr {$width - 1.8}] [expr {$y + 3.7}] [expr {$width - 0.6}] [expr {$y + 5.5}]
}

# gate straps to vbf, lower row at its foot and upper row at its head,
# joined by a Metal2 link up the centre gap
set gatewest [expr {$xfold + 2.05}]
set gateeast [expr {$xfold + 47.17}]
rect metal1 $gatewest [expr {$yfoldlow + 0.045}] $gateeast [expr {$yfoldlow + 0.255}]
rect metal1 $gatewest [expr {$yfoldhigh + 10.425}] $gateeast [expr {$yfoldhigh + 10.635}]
rect metal1 [expr {$centre - 0.35}] [expr {$yfoldlow - 1.0}] [expr {$centre + 0.35}] [expr {$yfoldlow + 0.255}]
vias 1 3 [expr {$centre - 0.3}] [expr {$yfoldlow - 0.95}] [expr {$centre + 0.3}] [expr {$yfoldlow - 0.35}]
rect metal3 0 [expr {$yfoldlow - 1.0}] [expr {$centre + 0.3}] [expr {$yfoldlow - 0.3}]
rect metal2 [expr {$centre - 0.2}] [expr {$yfoldlow - 0.95}] [expr {$centre + 0.2}] [expr {$yfoldhigh + 10.4}]
rect metal1 [expr {$centre - 0.3}] [expr {$yfoldhigh + 9.9}] [expr {$centre + 0.3}] [expr {$yfoldhigh + 10.635}]
rect via1   [expr {$centre - 0.2}] [expr {$yfoldhigh + 9.95}] [expr {$centre + 0.2}] [expr {$yfoldhigh + 10.35}]

# dummy gates to their end stripes
set stripe0 [expr {$xfold + 0.31}]
pair metal1 $stripe0 [expr {$yfoldlow + 0.045}] [expr {$stripe0 + 0.3}] [expr {$yfoldlow + 0.5}]
pair metal1 $stripe0 [expr {$yfoldlow + 0.045}] [expr {$xfold + 1.63}] [expr {$yfoldlow + 0.255}]
pair metal1 $stripe0 [expr {$yfoldhigh + 10.1}] [expr {$stripe0 + 0.3}] [expr {$yfoldhigh + 10.635}]
pair metal1 $stripe0 [expr {$yfoldhigh + 10.425}] [expr {$xfold + 1.63}] [expr {$yfoldhigh + 10.635}]

# ============================================================================
# Cascodes
# ============================================================================

# Metal2 stripe of a unit: 0 and 2 drains, 1 source
proc cascodestripe {index stripe} {
    global xcascode step
    return [expr {$xcascode + $index * $step + 0.36 + 0.58 * $stripe}]
}

# ifp and ifn bands 1.6 um, since they end as the pins; na and nb bands 1.0 um for 0.2 mA
set bands {A {0.9 4.9} B {2.9 6.3}}
foreach unit $cascodeunits index {0 1 2 3 4 5 6 7 8 9 10 11} {
    if {$unit eq "D"} continue
    lassign [dict get $bands $unit] drain source
    foreach stripe {0 2} {
        rect via2 [cascodestripe $index $stripe] [expr {$ycascode + $drain + 0.1}] \
            [expr {[cascodestripe $index $stripe] + 0.2}] [expr {$ycascode + $drain + 1.5}]
    }
    rect via2 [cascodestripe $index 1] [expr {$ycascode + $source + 0.1}] \
        [expr {[cascodestripe $index 1] + 0.2}] [expr {$ycascode + $source + 0.9}]
}
rect metal3 0 [expr {$ycascode + 0.9}] [expr {[cascodestripe 9 2] + 0.25}] [expr {$ycascode + 2.5}]
rect metal3 [expr {[cascodestripe 2 0] - 0.05}] [expr {$ycascode + 2.9}] $width [expr {$ycascode + 4.5}]
rect metal3 0.4 [expr {$ycascode + 4.9}] [expr {[cascodestripe 9 1] + 0.25}] [expr {$ycascode + 5.9}]
rect metal3 [expr {[cascodestripe 2 1] - 0.05}] [expr {$ycascode + 6.3}] [expr {$width - 0.4}] [expr {$ycascode + 7.3}]
rect via2 3.1 [expr {$ycascode + 1.0}] 3.9 [expr {$ycascode + 2.4}]
rect via2 [expr {$width - 3.9}] [expr {$ycascode + 3.0}] [expr {$width - 3.1}] [expr {$ycascode + 4.4}]
rect via2 0.6 [expr {$ycascode + 5.0}] 1.8 [expr {$ycascode + 5.8}]
rect via2 [expr {$width - 1.8}] [expr {$ycascode + 6.4}] [expr {$width - 0.6}] [expr {$ycascode + 7.2}]

# gates to vbc
rect metal1 [expr {[cascodestripe 1 0] + 0.19}] [expr {$ycascode + 0.045}] [expr {[cascodestripe 10 2] + 0.01}] [expr {$ycascode + 0.255}]
rect metal1 [expr {$centre - 0.35}] [expr {$ycascode - 1.05}] [expr {$centre + 0.35}] [expr {$ycascode + 0.255}]
vias 1 3 [expr {$centre - 0.3}] [expr {$ycascode - 1.0}] [expr {$centre + 0.3}] [expr {$ycascode - 0.4}]
rect metal3 0 [expr {$ycascode - 1.05}] [expr {$centre + 0.3}] [expr {$ycascode - 0.35}]

# dummy units shorted and tied down to the nwell tie
pair metal1 [expr {$xcascode + 0.31}] [expr {$ycascode - 1.4}] [expr {$xcascode + 1.77}] [expr {$ycascode + 0.6}]

# ============================================================================
# Trim sinks
# ============================================================================

# Metal1 edge of a unit's left (0) or right (1) stripe
proc sinkstripe {index side} {
    global xsink step
    return [expr {$xsink + $index * $step + 1.38 * $side}]
}

# sources down to the substrate tie, drains down on Metal2 to the bands
# left half drains on the left stripe, right half mirrored
foreach unit $sinkunits index {0 1 2 3 4 5} {
    set source [expr {$index < 3 ? 1 : 0}]
    set drain  [expr {1 - $source}]
    rect metal1 [sinkstripe $index $source] 22.4 [expr {[sinkstripe $index $source] + 0.3}] [expr {$ysink + 0.3}]
    if {$unit eq "D"} continue
    set x [expr {[sinkstripe $index $drain] + 0.05}]
    set y1 [expr {$unit eq "A" ? $ysink - 2.6 : $ysink - 1.2}]
    rect metal2 $x $y1 [expr {$x + 0.2}] [expr {$ysink + 0.3}]
    rect via2   $x [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y1 + 0.9}]
}
rect metal3 0.4 [expr {$ysink - 2.6}] [expr {[sinkstripe 3 1] + 0.3}] [expr {$ysink - 1.6}]
rect via2   0.6 [expr {$ysink - 2.5}] 1.8 [expr {$ysink - 1.7}]
rect metal3 [sinkstripe 2 0] [expr {$ysink - 1.2}] [expr {$width - 0.4}] [expr {$ysink - 0.2}]
rect via2   [expr {$width - 1.8}] [expr {$ysink - 1.1}] [expr {$width - 0.6}] [expr {$ysink - 0.3}]

# dummies shorted at their head
pair metal1 $xsink [expr {$ysink + 4.9}] [expr {$xsink + 1.68}] [expr {$ysink + 5.5}]

# gates to cm_ctl
rect metal1 [expr {[sinkstripe 1 0] + 0.36}] [expr {$ysink + 5.3}] [expr {[sinkstripe 4 0] + 1.32}] [expr {$ysink + 5.5}]
rect metal1 [expr {$centre - 0.35}] [expr {$ysink + 5.3}] [expr {$centre + 0.35}] [expr {$ysink + 6.5}]
vias 1 3 [expr {$centre - 0.3}] [expr {$ysink + 5.8}] [expr {$centre + 0.3}] [expr {$ysink + 6.4}]
rect metal3 [expr {$centre - 0.3}] [expr {$ysink + 5.75}] $width [expr {$ysink + 6.45}]

# ============================================================================
# Resistors
# ============================================================================
set ypadtop    [expr {$yresistor + 15.235}]
set ypadbottom [expr {$yresistor + 0.005}]
lassign $xsense xdummy xs1d xs1c xs1b xs1a

# series straps, RS1 from ifp down a, up b, down c, up d to cm_sense
pair metal2 [expr {$xs1b + 0.07}] $ypadbottom [expr {$xs1a + 0.43}] [expr {$ypadbottom + 0.37}]
pair metal2 [expr {$xs1d + 0.07}] $ypadbottom [expr {$xs1c + 0.43}] [expr {$ypadbottom + 0.37}]
pair metal2 [expr {$xs1c + 0.07}] $ypadtop [expr {$xs1b + 0.43}] [expr {$ypadtop + 0.37}]

# ifp and ifn bands to RS a and RL
pair metal3 3.0 18.8 [expr {$centre - 0.32}] 19.8
pair metal2 [expr {$xs1a + 0.07}] $ypadtop [expr {$xs1a + 0.43}] 19.8
pair via2   [expr {$xs1a + 0.08}] 18.9 [expr {$xs1a + 0.42}] 19.7
pair metal2 [expr {$centre - 2.18}] [expr {$yload + 13.785}] [expr {$centre - 0.32}] 19.8
pair via2   [expr {$centre - 1.85}] 18.9 [expr {$centre - 0.65}] 19.7
pair via2   3.1 18.9 3.9 19.7

# cm_sense band joins both RS d ends and runs to the pin
pair metal2 [expr {$xs1d + 0.07}] $ypadtop [expr {$xs1d + 0.43}] 21.3
pair via2   [expr {$xs1d + 0.08}] 20.4 [expr {$xs1d + 0.42}] 21.2
rect metal3 [expr {$xs1d + 0.07}] 20.3 $width 21.3

# RL to vss
pair metal1 [expr {$centre - 2.23}] 1.95 [expr {$centre - 0.27}] [expr {$yload + 0.335}]

# dummies, both ends to vss
pair metal1 [expr {$xdummy + 0.02}] 1.95 [expr {$xdummy + 0.48}] [expr {$yresistor + 0.335}]
pair metal1 6.0 [expr {$ypadtop + 0.04}] [expr {$xdummy + 0.48}] [expr {$ypadtop + 0.33}]
pair metal2 [expr {$xdummy + 0.07}] $ypadbottom [expr {$xdummy + 0.43}] [expr {$ypadbottom + 0.6}]
pair metal2 [expr {$xdummy + 0.07}] [expr {$ypadtop - 0.23}] [expr {$xdummy + 0.43}] [expr {$ypadtop + 0.37}]

# ============================================================================
# Ports
# ============================================================================
pin metal3 0.4 0 2.4 2.0 na
pin metal3 [expr {$width - 2.4}] 0 [expr {$width - 0.4}] 2.0 nb
pin metal3 0 [expr {$ycascode + 0.9}] 1.6 [expr {$ycascode + 2.5}] ifp
pin metal3 [expr {$width - 1.6}] [expr {$ycascode + 2.9}] $width [expr {$ycascode + 4.5}] ifn
pin metal3 [expr {$width - 1.6}] [expr {$ysink + 5.3}] $width [expr {$ysink + 6.9}] cm_ctl
pin metal3 [expr {$width - 1.6}] 20.05 $width 21.65 cm_sense
pin metal3 0 [expr {$yfoldlow - 1.45}] 1.6 [expr {$yfoldlow + 0.15}] vbf
pin metal3 0 [expr {$ycascode - 1.5}] 1.6 [expr {$ycascode + 0.1}] vbc
pin metal3 0 [expr {$top - 3.3}] $width $top vdd
pin metal3 2.8 0 [expr {$width - 2.8}] 2.0 vss

# ============================================================================
# EXTBlock over the three resistor groups
# ============================================================================
set yblockbottom [expr {$yresistor - 0.18}]
set yblocktop    [expr {$yresistor + 15.79}]
marker_cell mixer_fold mixer_fold_extblock [list \
    111 [expr {$xdummy - 0.18}] $yblockbottom [expr {$xs1a + 0.68}] $yblocktop \
    111 [expr {$width - $xs1a - 0.68}] $yblockbottom [expr {$width - $xdummy + 0.18}] $yblocktop \
    111 [expr {$centre - 2.43}] [expr {$yload - 0.18}] [expr {$centre + 2.43}] [expr {$yload + 14.34}]]
