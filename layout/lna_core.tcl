# LEAF CELLS
foreach cell {idac5 core_mirrors lna_amp} { draw $cell }

load lna_core

# FLOORPLAN
# The amplifier runs along the bottom with RFIN at the left edge. The DACs
# stand above it, DM under DP, and the mirrors sit right of the DACs, so both
# DAC outputs and the DP reference cross only the gap between them. Bias lines
# run down to the amplifier in a channel on metal4.
set channel 57.0
set dac_gap 2.0
set gap 6.0
set dac_w 114.82
set dac_h 53.67
set dm_y $channel
set dp_y [expr {$channel + $dac_h + $dac_gap}]
set mirrors_x [expr {$dac_w + $gap}]

place_cell lna_amp xamp 0 0
place_cell idac5 xdm 0 $dm_y
place_cell idac5 xdp 0 $dp_y
place_cell core_mirrors xmir $mirrors_x $channel

# BIAS CHANNEL
# Amplifier pins rise on metal3 and mirror pins drop on metal2 to one metal4
# track each. The tracks are 0.95 um apart, the least that keeps their via
# pads 0.3 um from the next track, so nine lines fit under the DACs.
set bias {
    {VGPD 1.0 52.0 48.05}
    {VGP 2.6 30.5 49.0}
    {VCP 51.6 21.5 49.95}
    {VCAS 81.2 26.0 50.9}
    {KEEP 96.4 64.9 51.85}
    {MODEB 95.35 4.28 52.8}
    {VGT 132.6 28.395 52.8}
    {ENB 136.2 22.82 53.75}
}
# MODEB shares VGT's track, left of VGT's riser
foreach entry $bias {
    lassign $entry net amp_x mirror_x track
    set mirror_x [expr {$mirrors_x + $mirror_x}]
    rect metal3 [expr {$amp_x - 0.3}] 47.6 [expr {$amp_x + 0.3}] $track
    stack $amp_x $track 3 4
    rect metal2 [expr {$mirror_x - 0.2}] $track [expr {$mirror_x + 0.2}] [expr {$channel + 0.4}]
    stack $mirror_x $track 2 4
    rect metal4 [expr {min($amp_x, $mirror_x) - 0.3}] [expr {$track - 0.3}] [expr {max($amp_x, $mirror_x) + 0.3}] [expr {$track + 0.3}]
}

# MODE
# From the amplifier's pin along the top track, then up the gap to the
# mirrors' inverter on their left edge.
set mode_track 55.2
set mode_x [expr {$dac_w + 2.7}]
set mode_y [expr {$channel + 6.2}]
rect metal3 43.7 47.6 44.3 $mode_track
stack 44.0 $mode_track 3 4
rect metal4 43.7 [expr {$mode_track - 0.3}] [expr {$mode_x + 0.3}] [expr {$mode_track + 0.3}]
stack $mode_x $mode_track 3 4
rect metal3 [expr {$mode_x - 0.3}] $mode_track [expr {$mode_x + 0.3}] $mode_y
stack $mode_x $mode_y 2 3
rect metal2 $mode_x [expr {$mode_y - 0.2}] [expr {$mirrors_x + 0.4}] [expr {$mode_y + 0.2}]

# EN
# From its pin above MODE's along the top track, then up the gap beside MODE
# to the mirrors' left edge.
set en_track 56.4
set en_x [expr {$dac_w + 4.1}]
set en_y [expr {$channel + 11.3}]
rect metal4 43.7 [expr {$en_track - 0.3}] [expr {$en_x + 0.3}] [expr {$en_track + 0.3}]
stack $en_x $en_track 3 4
rect metal3 [expr {$en_x - 0.3}] $en_track [expr {$en_x + 0.3}] $en_y
stack $en_x $en_y 2 3
rect metal2 $en_x [expr {$en_y - 0.2}] [expr {$mirrors_x + 0.4}] [expr {$en_y + 0.2}]

# DAC OUTPUTS
# Each IOUT leaves its DAC's right edge on metal2 and climbs the gap on
# metal3 to its diode on the mirrors' left edge.
foreach {dac_y iout_y diode_y x} [list $dm_y 46.5 [expr {$channel + 54.9}] [expr {$dac_w + 1.2}] \
                                        $dp_y 18.6 [expr {$channel + 56.9}] [expr {$dac_w + 3.0}]] {
    set from [expr {$dac_y + $iout_y}]
    rect metal2 [expr {$dac_w - 0.3}] [expr {$from - 0.2}] $x [expr {$from + 0.2}]
    stack $x $from 2 3
    rect metal3 [expr {$x - 0.3}] [expr {min($from, $diode_y)}] [expr {$x + 0.3}] [expr {max($from, $diode_y)}]
    stack $x $diode_y 2 3
    rect metal2 $x [expr {$diode_y - 0.2}] [expr {$mirrors_x + 0.4}] [expr {$diode_y + 0.2}]
}

# DP REFERENCE
# IREFDP leaves the mirrors' left edge and crosses over both DACs on metal4
# to the DP DAC's reference strip at its left edge.
set refdp_y [expr {$channel + 55.9}]
set refdp_x [expr {$dac_w + 4.4}]
set left_x -2.0
set iref_y [expr {$dp_y + 26.3}]
rect metal2 $refdp_x [expr {$refdp_y - 0.2}] [expr {$mirrors_x + 0.4}] [expr {$refdp_y + 0.2}]
stack $refdp_x $refdp_y 2 4
rect metal4 [expr {$left_x - 0.3}] [expr {$refdp_y - 0.3}] $refdp_x [expr {$refdp_y + 0.3}]
rect metal4 [expr {$left_x - 0.3}] [expr {$refdp_y - 0.3}] [expr {$left_x + 0.3}] $iref_y
stack $left_x $iref_y 2 4
rect metal2 $left_x [expr {$iref_y - 0.2}] 0.6 [expr {$iref_y + 0.2}]

# SUPPLIES
# Two spines at the left edge, VSS inside on metal1 and VDD outside on metal1
# and metal2. Each leaf's metal2 strap runs out to its spine, and the mirrors'
# straps bridge the gap to the DM DAC's.
set vss_left -7.0
set vss_right -3.0
set vdd_left -16.0
set vdd_right -8.0
set top [expr {$dp_y + $dac_h}]
rect metal1 $vss_left 0 $vss_right $top
rect metal1 $vdd_left 45.5 $vdd_right $top
rect metal2 $vdd_left 45.5 $vdd_right $top
rect via1 [expr {$vdd_left + 0.2}] 45.7 [expr {$vdd_right - 0.2}] [expr {$top - 0.2}]
foreach {y0 y1} [list 0 2.5 $dm_y [expr {$dm_y + 1.7}] $dp_y [expr {$dp_y + 1.7}]] {
    rect metal2 [expr {$vss_left - 0.2}] $y0 0.5 $y1
    rect via1 [expr {$vss_left + 0.2}] [expr {$y0 + 0.2}] [expr {$vss_right - 0.2}] [expr {$y1 - 0.2}]
}
foreach {y0 y1} [list 45.5 48.0 [expr {$dm_y + $dac_h - 2.0}] [expr {$dm_y + $dac_h}] [expr {$top - 2.0}] $top] {
    rect metal2 $vdd_left $y0 0.5 $y1
}
rect metal2 [expr {$dac_w - 0.5}] $dm_y [expr {$mirrors_x + 1.2}] [expr {$dm_y + 1.7}]
rect via1 [expr {$mirrors_x + 0.2}] [expr {$dm_y + 0.2}] [expr {$mirrors_x + 1.0}] [expr {$dm_y + 1.5}]
rect metal2 [expr {$dac_w - 0.5}] [expr {$dm_y + $dac_h - 2.0}] [expr {$mirrors_x + 1.2}] [expr {$dm_y + $dac_h}]
rect via1 [expr {$mirrors_x + 0.2}] [expr {$dm_y + $dac_h - 1.8}] [expr {$mirrors_x + 1.0}] [expr {$dm_y + $dac_h - 0.2}]

# The mirrors' diodes must see the VDD of the amplifier's load row, which
# draws 9 mA along the amplifier's strap. A wide metal3 bridge ties the
# mirrors' left VDD strap straight down to that strap, so the reference
# does not sit a few tens of millivolts above the devices it sets.
set bridge_left [expr {$mirrors_x + 0.1}]
set bridge_right [expr {$mirrors_x + 3.1}]
set bridge_top [expr {$channel + 5.2}]
rect metal3 $bridge_left 45.7 $bridge_right $bridge_top
rect via2 [expr {$bridge_left + 0.1}] 45.8 [expr {$bridge_right - 0.1}] 47.8
rect metal2 $bridge_left [expr {$channel + 3.2}] [expr {$mirrors_x + 1.2}] $bridge_top
rect via2 [expr {$bridge_left + 0.1}] [expr {$channel + 3.3}] [expr {$mirrors_x + 1.1}] [expr {$bridge_top - 0.1}]
rect via1 [expr {$bridge_left + 0.1}] [expr {$channel + 3.3}] [expr {$mirrors_x + 1.1}] [expr {$bridge_top - 0.1}]

# PORTS
rect metal3 $vdd_left 9.4 0.6 10.2
pin RFIN metal3 $vdd_left 9.4 [expr {$vdd_left + 0.6}] 10.2
pin OUT metal3 147.4 4.09 148.0 5.81
pin VSS metal1 $vss_left 0 $vss_right $top
pin VDD metal1 $vdd_left 45.5 $vdd_right $top
pin MODE metal4 43.7 [expr {$mode_track - 0.3}] 44.3 [expr {$mode_track + 0.3}]
pin EN metal4 43.7 [expr {$en_track - 0.3}] 44.3 [expr {$en_track + 0.3}]
pin IREF metal2 0 [expr {$dm_y + 9.92}] 0.6 [expr {$dm_y + 45.22}]
foreach bit {4 3 2 1 0} {
    set y [expr {17.76 + $bit * 5.7}]
    pin DM$bit metal3 0 [expr {$dm_y + $y}] 1.0 [expr {$dm_y + $y + 0.6}]
    pin DP$bit metal3 0 [expr {$dp_y + $y}] 1.0 [expr {$dp_y + $y + 0.6}]
}

