# ----------------------------------------------------------------------------
# common.tcl    Placement, paint and port steps shared by the cell scripts
# ----------------------------------------------------------------------------
# Coordinates are in microns. Every cell has its lower-left corner near 0 0.

# New edit cell, emptied
proc start_cell {name} {
    load $name -silent
    select top cell
    edit
    select area
    delete
    box 0 0 0 0
}

# Kit device from its generator, lower-left corner of its box at x y
proc device {name type x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    move to ${x}um ${y}um
    select clear
}

# Instance of a cell drawn earlier, its origin at x y
proc place {name cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
    select clear
}

# Rectangle of one layer
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Port: a labelled rectangle of metal
proc pin {layer x1 y1 x2 y2 name} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# Via stack between two metal levels over one rectangle
proc vias {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
        rect via$level $x1 $y1 $x2 $y2
    }
    rect metal$to $x1 $y1 $x2 $y2
}

# ============================================================================
# Drawing on the 5 nm grid
# ============================================================================
# Coordinates go to the 5 nm grid, because sums of pitches drift off it
proc on_grid {value} {
    format %.3f [expr {round($value * 200) / 200.0}]
}

proc corners {x1 y1 x2 y2} {
    list [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
}

proc draw {layer x1 y1 x2 y2} {
    rect $layer {*}[corners $x1 $y1 $x2 $y2]
}

proc stack {from to x1 y1 x2 y2} {
    vias $from $to {*}[corners $x1 $y1 $x2 $y2]
}

proc edge_pin {name x1 y1 x2 y2} {
    pin metal3 {*}[corners $x1 $y1 $x2 $y2] $name
}

# Cuts inset 0.05 um, so every metal keeps its endcap enclosure
proc cut {level x1 y1 x2 y2} {
    lassign [corners $x1 $y1 $x2 $y2] x1 y1 x2 y2
    draw via$level [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# Metal1 strip up to a Metal3 track, Metal2 0.1 um past the cuts (V2.c1)
proc strip_via {x y1 y2} {
    draw metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    stack 1 3 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]
}

# Substrate tie ring
proc tie_ring {x1 y1 x2 y2 width} {
    foreach {layer inset} {psubdiff 0 metal1 0.12 psubdiffcont 0.2} {
        set side [expr {$width - $inset}]
        draw $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y1 + $side}]
        draw $layer [expr {$x1 + $inset}] [expr {$y2 - $side}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        draw $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x1 + $side}] [expr {$y2 - $inset}]
        draw $layer [expr {$x2 - $side}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# Two tracks on metal level+1 that swap places at the centre. The net on the
# lower track at left climbs to the upper track on the same layer, and the
# other net passes under it on metal level, so the two differ only there.
proc twist {level centre x_left x_right low high height width space} {
    set track metal[expr {$level + 1}]
    set under metal$level
    set half [expr {$height / 2.0}]
    set near [expr {$width / 2.0}]
    set far  [expr {$near + $space}]
    set out  [expr {$far + $width}]

    draw $track $x_left [expr {$low - $half}] [expr {$centre + $near}] [expr {$low + $half}]
    draw $track [expr {$centre - $near}] [expr {$low - $half}] [expr {$centre + $near}] [expr {$high + $half}]
    draw $track [expr {$centre - $near}] [expr {$high - $half}] $x_right [expr {$high + $half}]

    draw $track $x_left [expr {$high - $half}] [expr {$centre - $far}] [expr {$high + $half}]
    draw $track [expr {$centre + $far}] [expr {$low - $half}] $x_right [expr {$low + $half}]
    draw $under [expr {$centre - $out}] [expr {$low - $half}] [expr {$centre - $far}] [expr {$high + $half}]
    draw $under [expr {$centre - $out}] [expr {$low - $half}] [expr {$centre + $out}] [expr {$low + $half}]
    cut $level [expr {$centre - $out}] [expr {$high - $half}] [expr {$centre - $far}] [expr {$high + $half}]
    cut $level [expr {$centre + $far}] [expr {$low - $half}] [expr {$centre + $out}] [expr {$low + $half}]
}

# Magic writes rppd without EXTBlock (111/0), and without its pSD (14/0)
# when the same resistor cell goes out in a second GDS of one session.
# Both layers are written here as a small GDS cell, read back with gds
# readonly and placed over the resistors.
proc gds_record {type data} {
    binary format Sa*a* [expr {4 + [string length $data]}] [binary format H4 $type] $data
}

proc gds_name {text} {
    if {[string length $text] % 2} {
        append text \x00
    }
    return $text
}

proc marker_cell {parent name boxes} {
    set date [binary format S12 {2025 1 1 0 0 0 2025 1 1 0 0 0}]
    set data [gds_record 0002 [binary format S 600]]
    append data [gds_record 0102 $date] [gds_record 0206 [gds_name $name]]
    append data [gds_record 0305 [binary format H* 3E4189374BC6A7EF3944B82FA09B5A51]]
    append data [gds_record 0502 $date] [gds_record 0606 [gds_name $name]]
    foreach {layer x1 y1 x2 y2} $boxes {
        lassign [lmap value [corners $x1 $y1 $x2 $y2] {expr {round($value * 1000)}}] a b c d
        append data [gds_record 0800 ""] [gds_record 0D02 [binary format S $layer]]
        append data [gds_record 0E02 [binary format S 0]]
        append data [gds_record 1003 [binary format I10 [list $a $b $c $b $c $d $a $d $a $b]]]
        append data [gds_record 1100 ""]
    }
    append data [gds_record 0700 ""] [gds_record 0400 ""]
    set file [open $name.gds wb]
    puts -nonewline $file $data
    close $file

    gds readonly true
    gds read $name.gds
    gds readonly false
    load $parent
    select top cell
    edit
    box 0 0 0 0
    getcell $name child 0 0
    select clear
}

# Strip and gate centres of a generated multi-finger device, from the left
# edge of its diffusion, at the gate pitch that the cell script sets
proc strip_x {origin index} {
    global pitch
    expr {$origin + 0.15 + $index * $pitch}
}

proc gate_x {origin index} {
    global pitch
    expr {$origin + 0.15 + ($index + 0.5) * $pitch}
}

# Save the edit cell into the current folder
proc finish_cell {name} {
    select top cell
    save $name
}
