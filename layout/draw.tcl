drc off
units internal
snap internal

# Coordinates are in um, rounded to Magic's 5 nm internal grid
proc u {value} { return [expr {round($value * 200)}] }

# SHAPES
proc rect {layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

proc pad {layer x y hw hh} {
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# A ring around the box x1 y1 x2 y2, from inner to outer beyond its edges, on each layer
proc ring {layers x1 y1 x2 y2 inner outer} {
    foreach {a b c d} [list \
            [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y1 - $inner}] \
            [expr {$x1 - $outer}] [expr {$y2 + $inner}] [expr {$x2 + $outer}] [expr {$y2 + $outer}] \
            [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x1 - $inner}] [expr {$y2 + $outer}] \
            [expr {$x2 + $inner}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]] {
        foreach layer $layers { rect $layer $a $b $c $d }
    }
}

# VIAS
# Single cuts with their landing pads
proc via1 {x y} { pad m1 $x $y 0.16 0.16; pad m2 $x $y 0.16 0.16; pad via1 $x $y 0.13 0.13 }
proc via2 {x y} { pad m2 $x $y 0.2 0.2; pad m3 $x $y 0.35 0.35; pad via2 $x $y 0.14 0.14 }
proc via3 {x y} { pad m3 $x $y 0.35 0.35; pad m4 $x $y 0.3 0.3; pad via3 $x $y 0.16 0.16 }

# A via stack from metal lo to metal hi, centred at x y
proc stack {x y lo hi} {
    set pads {{} 0.2 0.2 0.35 0.35}
    set cuts {{} 0.13 0.15 0.16}
    for {set level $lo} {$level <= $hi} {incr level} {
        set half [lindex $pads $level]
        rect metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $lo} {$level < $hi} {incr level} {
        set half [lindex $cuts $level]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# A via array over the cut area x1 y1 x2 y2 from metal lo to metal hi, each
# metal 0.06 um beyond the cuts
proc stack_area {x1 y1 x2 y2 lo hi} {
    for {set level $lo} {$level <= $hi} {incr level} {
        rect metal$level [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    for {set level $lo} {$level < $hi} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# PORTS
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# PLACEMENT
# A subcell instance with its lower left corner at x y
proc place_cell {cell name x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell
    identify $name
    select clear
}

# A kit device drawn by its generator at the box point x y. Returns its
# bounding box in um.
proc device {name type x y args} {
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    set bounds [box values]
    select clear
    return [lmap value $bounds {expr {$value / 200.0}}]
}

# Places a kit device with the centre of its diffusion (of its body for a
# passive) at x y and returns its bounding box in um, relative to that point.
# The kit centres the bounding box, so a device contacted on one end only has
# its diffusion off the origin.
proc centred_device {name type x y args} {
    box values 0 0 0 0
    set cell [cellname list self]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    set def [instance list celldef $name]
    load $def
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    select area ndiff,ndiffc,pdiff,pdiffc,nfet,nfetlvt,pfet,pfetlvt
    set diff [select bbox]
    select clear
    load $cell
    if {[llength $diff] == 4} {
        lassign $diff d1 e1 d2 e2
        set dx [expr {($d1 + $d2) / 2.0}]
        set dy [expr {($e1 + $e2) / 2.0}]
    } else {
        set dx [expr {($x1 + $x2) / 2.0}]
        set dy [expr {($y1 + $y2) / 2.0}]
    }
    set bb {}
    foreach v [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]] {
        lappend bb [expr {$v / 200.0}]
    }
    select cell $name
    move to [u [expr {$x + [lindex $bb 0]}]] [u [expr {$y + [lindex $bb 1]}]]
    select clear
    return $bb
}

# CELLS
# Each cell script draws its own cell and the cells below it. Its globals are
# cleared afterwards, because the scripts reuse names such as drain for
# scalars and arrays.
proc draw {cell} {
    set keep [info globals]
    uplevel #0 [list source layout/$cell.tcl]
    foreach name [info globals] {
        if {$name ni $keep} { uplevel #0 [list unset $name] }
    }
}

# Draws a cell and writes its GDS
proc write_gds {cell path} {
    draw $cell
    load $cell
    select top cell
    gds write $path
}
