foreach cell {lna_core bias_cgm} { draw $cell }

load charter_lna

# FLOORPLAN
# place_cell sets a cell's lower left corner, so lna_core, whose supply spines
# reach left of its origin, keeps its own origin at the macro's. bias_cgm stands left of the core's supply
# spines, above RFIN's route, with its IOUT level with a free row between the
# DM code pins, so IREF crosses the spines on metal4 in one straight run.
set core_left -16.0
set core_right 190.22
set core_top 166.34
set gap 3.0
set bias_w 62.8
set bias_h 66.5
set bias_x [expr {$core_left - $gap - $bias_w}]
set bias_y 52.1
set left $bias_x
set right [expr {$core_right + 1.0}]
set bottom -3.0
set top [expr {$core_top + 3.0}]

place_cell lna_core xcore $core_left 0
place_cell bias_cgm xbias $bias_x $bias_y

# IREF
set bias_edge [expr {$bias_x + $bias_w}]
set iref_y [expr {$bias_y + 31.4}]
set iref_x [expr {$bias_edge + 1.2}]
rect metal2 [expr {$bias_edge - 0.4}] [expr {$iref_y - 0.2}] $iref_x [expr {$iref_y + 0.2}]
stack $iref_x $iref_y 2 4
rect metal4 $iref_x [expr {$iref_y - 0.3}] 0.3 [expr {$iref_y + 0.3}]
stack 0.3 $iref_y 2 4

# SUPPLIES
# A strap on metal1 and metal2 along each of the top and bottom edges. VSS
# joins the amplifier's strap and the core's VSS spine at the bottom, and VDD
# the core's VDD spine at the top. bias_cgm's straps reach the spines across
# the gap, VDD on metal2 and VSS on metal3 over the VDD spine.
# The top strap stands 0.5 um clear of the core's top edge and meets the VDD
# spine through a tab, because the DP DAC's own shapes reach that edge.
foreach {y0 y1} [list $bottom 0 [expr {$core_top + 0.5}] $top] {
    rect metal1 $left $y0 $right $y1
    rect metal2 $left $y0 $right $y1
    rect via1 [expr {$left + 0.2}] [expr {$y0 + 0.2}] [expr {$right - 0.2}] [expr {$y1 - 0.2}]
}
rect metal1 $core_left [expr {$core_top - 1.0}] [expr {$core_left + 8.0}] [expr {$core_top + 1.0}]
rect metal2 $core_left [expr {$core_top - 1.0}] [expr {$core_left + 8.0}] [expr {$core_top + 1.0}]
set bias_vdd [expr {$bias_y + $bias_h - 1.2}]
rect metal2 [expr {$bias_edge - 1.0}] [expr {$bias_vdd - 1.0}] [expr {$core_left + 1.0}] [expr {$bias_vdd + 1.0}]
set bias_vss [expr {$bias_y + 1.0}]
foreach x [list [expr {$bias_edge + 1.0}] -5.0] lo {2 1} {
    stack_area [expr {$x - 0.6}] [expr {$bias_vss - 0.6}] [expr {$x + 0.6}] [expr {$bias_vss + 0.6}] $lo 3
}
rect metal2 [expr {$bias_edge - 1.0}] [expr {$bias_vss - 0.8}] [expr {$bias_edge + 1.7}] [expr {$bias_vss + 0.8}]
rect metal3 [expr {$bias_edge + 0.3}] [expr {$bias_vss - 0.8}] -4.3 [expr {$bias_vss + 0.8}]

# CONTROL PINS
# Each code pin of the core runs left on metal3 at its own level to a track
# over the supply spines and up to the top edge. The highest pin takes the
# innermost track, so no level crosses another pin's track. MODE and EN come
# along the core's channel on metal4 to the two outermost tracks.
set pins {}
foreach bit {4 3 2 1 0} {
    set offset [expr {17.76 + $bit * 5.7}]
    lappend pins [list DP$bit [expr {57.0 + 53.67 + 2.0 + $offset}]]
    lappend pins [list DM$bit [expr {57.0 + $offset}]]
}
set pins [lsort -real -decreasing -index 1 $pins]
set track -3.8
set pitch 0.8
foreach entry $pins {
    lassign $entry name y
    rect metal3 [expr {$track - 0.2}] $y 0.5 [expr {$y + 0.6}]
    rect metal3 [expr {$track - 0.2}] $y [expr {$track + 0.2}] $top
    pin $name metal3 [expr {$track - 0.2}] [expr {$top - 0.6}] [expr {$track + 0.2}] $top
    set track [expr {$track - $pitch}]
}
set pitch 1.2
foreach {name x y} {MODE 44.0 55.2 EN 44.0 56.4} {
    rect metal4 [expr {$track - 0.3}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    stack $track $y 3 4
    rect metal3 [expr {$track - 0.2}] $y [expr {$track + 0.2}] $top
    pin $name metal3 [expr {$track - 0.2}] [expr {$top - 0.6}] [expr {$track + 0.2}] $top
    set en_track $track
    set track [expr {$track - $pitch}]
}

# bias_cgm's EN joins the EN track
set en_y [expr {$bias_y + 10.875}]
rect metal2 [expr {$bias_edge - 0.4}] [expr {$en_y - 0.2}] [expr {$bias_edge + 1.2}] [expr {$en_y + 0.2}]
stack [expr {$bias_edge + 1.2}] $en_y 2 3
rect metal3 [expr {$bias_edge + 1.2}] [expr {$en_y - 0.2}] [expr {$en_track + 0.2}] [expr {$en_y + 0.2}]

# RF PORTS
rect metal3 $left 9.4 $core_left 10.2
pin RFIN metal3 $left 9.4 [expr {$left + 0.6}] 10.2
rect metal3 148.0 4.09 $right 5.81
pin OUT metal3 [expr {$right - 0.6}] 4.09 $right 5.81

# SUPPLY PINS
pin VDD metal2 $left [expr {$top - 2.0}] $right $top
pin VSS metal2 $left $bottom $right [expr {$bottom + 2.0}]
