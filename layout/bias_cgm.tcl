load bias_cgm

# HELPERS
# A substrate or well tap strip with its contacts up to metal1
proc tap {type x0 y0 x1 y1} {
    set along_x [expr {$x1 - $x0 > $y1 - $y0 ? 0.08 : 0}]
    set along_y [expr {0.08 - $along_x}]
    rect ${type}sd $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    rect ${type}sc [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect mcon [expr {$x0 + 0.12 + $along_x}] [expr {$y0 + 0.12 + $along_y}] \
        [expr {$x1 - 0.12 - $along_x}] [expr {$y1 - 0.12 - $along_y}]
}

# Contact stripes of a row of fingers whose diffusion starts at x0
proc stripes {x0 l nf} {
    set list {}
    for {set k 0} {$k <= $nf} {incr k} { lappend list [expr {$x0 + 0.145 + $k * ($l + 0.29)}] }
    return $list
}

# A device from its left diffusion edge x0, gate contacts above (top 1) or
# below (top 0), returning its stripes
proc fingers {name type x0 y w l nf {top 1}} {
    set x [expr {$x0 + ($nf * ($l + 0.29) + 0.29) / 2.0}]
    centred_device $name $type $x $y w $w l $l nf $nf guard 0 topc $top botc [expr {1 - $top}]
    return [stripes $x0 $l $nf]
}

# One stripe joined to the gate pad of the finger beside it (side 1 right, -1 left)
proc tie_gate {x y_top pad_low pad_high side} {
    set far [expr {$x + $side * 0.4}]
    rect m1 [expr {min($x - 0.115, $far)}] [expr {$y_top - 0.1}] [expr {max($x + 0.115, $far)}] $pad_high
}

# Gate bar across the pads of fingers first to last
proc gate_bar {list first last low high} {
    rect m1 [expr {[lindex $list $first] + 0.165}] $low [expr {[lindex $list [expr {$last + 1}]] - 0.165}] $high
}

# Stripe extended to a rail below or above it
proc drop {x from to} { rect m1 [expr {$x - 0.115}] [expr {min($from, $to)}] [expr {$x + 0.115}] [expr {max($from, $to)}] }

proc track {x0 x1 y} { rect m2 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}] }
proc vline {layer x y0 y1 {half 0.2}} { rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}] }
proc hline {layer x0 x1 y {half 0.2}} { rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}] }

set W 62.8
set H 66.5

# SUPPLY STRAPS
set vdd_low 64.3
set vdd_high 66.3
rect m1 0 0 $W 2.0
rect m2 0 0 $W 2.0
rect via1 0.2 0.2 [expr {$W - 0.2}] 1.8
tap p 0.3 0.3 [expr {$W - 0.3}] 1.7
rect m1 0 $vdd_low $W $vdd_high
rect m2 0 $vdd_low $W $vdd_high
rect via1 0.2 [expr {$vdd_low + 0.2}] [expr {$W - 0.2}] [expr {$vdd_high - 0.2}]
rect nwell 0.3 62.0 $W $H
tap n 0.6 [expr {$vdd_low + 0.2}] [expr {$W - 0.6}] [expr {$vdd_high - 0.2}]

# Substrate tap between the NMOS rows, tied down the left edge to the ring
# of the resistors and the VSS strap
tap p 0.3 7.3 [expr {$W - 0.3}] 7.75
rect m1 0 0 0.82 13.5

# NMOS ROW A
# MN2 in two halves of four fingers with MN1's pair between them, so both
# share one centroid. The dummies at the ends have all terminals on VSS.
set ya 4.6
set a_low [expr {$ya + 2.16}]
set a_high [expr {$ya + 2.39}]
set a_top [expr {$ya + 2.0}]
set a_bottom [expr {$ya - 2.0}]
set dummy_a0 [fingers XDA0 nfet_01v8 1.0 $ya 4 4 1]
set mn2_left [fingers XMN2L nfet_01v8 5.98 $ya 4 4 4]
set mn1 [fingers XMN1 nfet_01v8 23.83 $ya 4 4 2]
set mn2_right [fingers XMN2R nfet_01v8 33.1 $ya 4 4 4]
set dummy_a1 [fingers XDA1 nfet_01v8 50.95 $ya 4 4 1]
set degen_y [expr {$ya - 1.4}]
set mid_a_y [expr {$ya + 0.6}]
set ngate_y [expr {$ya + 2.275}]

foreach list [list $dummy_a0 $dummy_a1] side {1 -1} {
    foreach x $list { drop $x $a_bottom 1.9 }
    tie_gate [lindex $list [expr {$side > 0 ? 0 : 1}]] $a_top $a_low $a_high $side
}
foreach x [list [lindex $mn1 0] [lindex $mn1 2]] { drop $x $a_bottom 1.9 }
drop [lindex $mn1 1] $a_top $a_high
rect m1 [expr {[lindex $mn2_left 0] + 0.165}] $a_low [expr {[lindex $mn2_right end] - 0.165}] $a_high

track [expr {[lindex $dummy_a0 0] + 2.4}] [lindex $mn2_right end] $degen_y
track [lindex $mn2_left 1] [lindex $mn2_right 3] $mid_a_y
foreach list [list $mn2_left $mn2_right] {
    foreach k {0 2 4} { via1 [lindex $list $k] $degen_y }
    foreach k {1 3} { via1 [lindex $list $k] $mid_a_y }
}

# NMOS ROW B
# The cascode MN3, eight fingers between mid and pgate, dummies at both ends
set yb 10.1
set b_low [expr {$yb + 2.16}]
set b_high [expr {$yb + 2.39}]
set b_top [expr {$yb + 2.0}]
set b_bottom [expr {$yb - 2.0}]
set dummy_b0 [fingers XDB0 nfet_01v8 1.0 $yb 4 4 1]
set mn3 [fingers XMN3 nfet_01v8 5.98 $yb 4 4 8]
set dummy_b1 [fingers XDB1 nfet_01v8 40.99 $yb 4 4 1]
set mid_b_y [expr {$yb - 1.0}]
set pgate_b_y [expr {$yb + 1.0}]

foreach list [list $dummy_b0 $dummy_b1] side {1 -1} {
    foreach x $list { drop $x $b_bottom 7.5 }
    tie_gate [lindex $list [expr {$side > 0 ? 0 : 1}]] $b_top $b_low $b_high $side
}
gate_bar $mn3 0 7 $b_low $b_high
track [lindex $mn3 0] [lindex $mn3 end] $mid_b_y
track [lindex $mn3 1] [lindex $mn3 7] $pgate_b_y
foreach k {0 2 4 6 8} { via1 [lindex $mn3 $k] $mid_b_y }
foreach k {1 3 5 7} { via1 [lindex $mn3 $k] $pgate_b_y }

# mid from the MN2 drains up to the MN3 sources
foreach x {12.56 21.14 35.39 39.68} {
    vline m2 $x $mid_a_y $mid_b_y
}

# PMOS MIRROR
# MP1 (A, casc), MP2 (B, pgate) and MP3 (C, IOUT) in four rows of eight
# units on a common centroid. Each drain stripe serves the two fingers beside
# it, and a dummy finger on VDD closes each end of a row. N-taps run between
# the rows, because the side taps alone leave the middle of a row more than
# 15 um from a tap (LU.3).
set rows {{C A B C} {B C C A} {A C C B} {C B A C}}
set row_y {19.0 31.4 43.8 56.2}
set offset [dict create B 4.0 A 2.0 C 0.0 VDD -2.0]
set spine [dict create B 25.0 A 27.0 C 47.0]
set xp 14.9
set vdd_left 14.0
set vdd_right 58.99
set top_y [lindex $row_y end]
rect nwell 13.3 13.4 $W $H

foreach pattern $rows y $row_y {
    set list [fingers XP[lsearch $row_y $y] pfet_01v8 $xp $y 10 4 10]
    set low [expr {$y + 5.205}]
    set high [expr {$y + 5.435}]
    set top [expr {$y + 5.0}]

    # DUMMIES
    tie_gate [lindex $list 0] $top $low $high 1
    tie_gate [lindex $list 10] $top $low $high -1

    # GATES TO PGATE
    gate_bar $list 1 8 $low $high
    set gate_x [expr {[lindex $list 4] + 2.145}]
    via1 $gate_x [expr {$y + 5.32}]
    vline m2 $gate_x [expr {$y + 3.8}] [expr {$y + 5.48}] 0.16

    # TRACKS
    foreach net {B A C} {
        track [lindex $list 2] [lindex $list 8] [expr {$y + [dict get $offset $net]}]
        via2 [dict get $spine $net] [expr {$y + [dict get $offset $net]}]
    }
    track [expr {$vdd_left - 0.4}] [expr {$vdd_right + 0.4}] [expr {$y - 2.0}]
    foreach k {0 1 3 5 7 9 10} { via1 [lindex $list $k] [expr {$y - 2.0}] }
    foreach k {2 4 6 8} net $pattern {
        via1 [lindex $list $k] [expr {$y + [dict get $offset $net]}]
    }
    if {$y < $top_y} {
        tap n [expr {$vdd_left - 0.3}] [expr {$y + 6.0}] [expr {$vdd_right + 0.3}] [expr {$y + 6.45}]
    }
}

# NWELL TAPS
foreach x [list $vdd_left $vdd_right] {
    tap n [expr {$x - 0.3}] 13.9 [expr {$x + 0.3}] [expr {$top_y + 6.45}]
    rect m2 [expr {$x - 0.4}] 13.6 [expr {$x + 0.4}] $vdd_low
    rect via1 [expr {$x - 0.2}] 14.1 [expr {$x + 0.2}] [expr {$top_y + 6.25}]
}
tap n [expr {$vdd_left - 0.3}] [expr {$top_y + 6.0}] [expr {$vdd_right + 0.3}] [expr {$top_y + 6.45}]

# SPINES
vline m3 [dict get $spine B] $pgate_b_y [expr {$top_y + 4.0}]
vline m3 [dict get $spine A] [expr {$yb + 2.3}] [expr {$top_y + 2.0}]
vline m3 [dict get $spine C] [lindex $row_y 0] $top_y
via2 [dict get $spine B] $pgate_b_y
via1 [dict get $spine A] [expr {$yb + 2.32}]
via2 [dict get $spine A] [expr {$yb + 2.32}]

# RESISTORS
# R1 to R4 as one group of six bodies, the outer two dummies on VSS. Left to
# right: dummy, R1, R2, R3, R4, dummy.
set xr 6.7
set yr 34.03
set length 36.0
centred_device XR res_high_po_1p41 $xr $yr w 1.41 l $length nx 6 guard 1 viagb 100 viagt 100
set bodies {}
for {set i 0} {$i < 6} {incr i} { lappend bodies [expr {$xr + ($i - 2.5) * 1.89}] }
set r_top [expr {$yr + $length / 2 + 1.0}]
set r_bottom [expr {$yr - $length / 2 - 1.0}]
set ring_top [expr {$yr + $length / 2 + 2.645}]
set ring_bottom [expr {$yr - $length / 2 - 2.645}]
lassign $bodies body_d0 body_r1 body_r2 body_r3 body_r4 body_d1

foreach x [list $body_d0 $body_d1] {
    rect m1 [expr {$x - 0.5}] $r_top [expr {$x + 0.5}] $ring_top
    rect m1 [expr {$x - 0.5}] $ring_bottom [expr {$x + 0.5}] $r_bottom
}
rect m1 [expr {$body_r1 - 0.5}] $r_top [expr {$body_r1 + 0.5}] $ring_top

# tap1 and tap2
rect m1 $body_r2 [expr {$r_bottom - 0.5}] $body_r3 [expr {$r_bottom + 0.5}]
rect m1 $body_r3 [expr {$r_top - 0.5}] $body_r4 [expr {$r_top + 0.5}]

# degen from the MN2 sources to R1
stack $body_r1 $r_bottom 1 3
vline m3 $body_r1 $r_bottom $degen_y
via2 $body_r1 $degen_y

# ngate from R4 down to the gate bar of row A
stack $body_r4 $r_bottom 1 3
vline m3 $body_r4 $r_bottom $ngate_y
stack $body_r4 $ngate_y 1 3

# casc from its spine to R2
stack $body_r2 $r_top 1 4
via3 [dict get $spine A] $r_top
hline m4 $body_r2 [dict get $spine A] $r_top 0.3

# START-UP PULL-UP
# MS1 to MS3 as one diffusion of three 20 um fingers in series, from VDD at
# the left to kick at the right, gates on VSS from the resistor ring
set ys 63.3
set pull [fingers XMS pfet_01v8 1.0 $ys 0.5 20 3]
gate_bar $pull 0 2 [expr {$ys + 0.455}] [expr {$ys + 0.685}]
via1 [lindex $pull 0] $ys
vline m2 [lindex $pull 0] $ys $vdd_low 0.16
via1 2.2 [expr {$ys + 0.57}]
via1 2.2 $ring_top
vline m2 2.2 $ring_top [expr {$ys + 0.57}] 0.16

# START-UP KICK AND POWER-DOWN SWITCHES
# MS4 sits at the end of row A, MS5, MSE, MIN and MPD beside row B, and MPU
# and MIP in the well right of the mirror.
set ms4 [fingers XMS4 nfet_01v8 56.2 $ya 4 4 1]
set ms5 [fingers XMS5 nfet_01v8 46.4 $yb 1 2 1]
set mse [fingers XMSE nfet_01v8 49.5 $yb 1 0.15 1]
set min [fingers XMIN nfet_01v8 51.5 $yb 1 0.15 1]
set mpd [fingers XMPD nfet_01v8 53.5 $yb 1 0.15 1]
set mip [fingers XMIP pfet_01v8 59.9 15.0 1 0.15 1 0]
set mpu [fingers XMPU pfet_01v8 61.0 15.0 1 0.15 1 0]
set small_pad [expr {$yb + 0.775}]

drop [lindex $ms4 0] $a_bottom 1.9
foreach x [list [lindex $mse 1] [lindex $min 0] [lindex $mpd 0]] { drop $x [expr {$yb - 0.4}] 7.5 }

# kick from MS4's drain up to the pull-up, with a branch to MS5's gate
set kick_y 11.8
stack [lindex $ms4 1] $ya 1 3
vline m3 [lindex $ms4 1] $ya [expr {$ys + 0.2}]
hline m3 [lindex $ms4 1] [lindex $pull 3] $ys
stack [lindex $pull 3] $ys 1 3
set ms5_gate [expr {([lindex $ms5 0] + [lindex $ms5 1]) / 2.0}]
rect m1 [expr {$ms5_gate - 0.2}] [expr {$yb + 0.66}] [expr {$ms5_gate + 0.2}] [expr {$kick_y + 0.2}]
stack $ms5_gate $kick_y 1 3
hline m3 $ms5_gate [lindex $ms4 1] $kick_y

# kick_source between MS5 and MSE
rect m1 [lindex $ms5 1] [expr {$yb - 0.2}] [lindex $mse 0] [expr {$yb + 0.2}]

# pgate from row B's track to MS5, and from its spine to MPU
track [lindex $mn3 7] [expr {[lindex $ms5 0] + 0.16}] $pgate_b_y
via1 [lindex $ms5 0] $yb
vline m2 [lindex $ms5 0] $yb $pgate_b_y 0.16
via3 [dict get $spine B] 15.0
hline m4 [dict get $spine B] [lindex $mpu 1] 15.0 0.3
via1 [lindex $mpu 1] 15.0
via2 [lindex $mpu 1] 15.0
via3 [lindex $mpu 1] 15.0

# ngate from row A to MS4's gate and MPD's drain
set bar_end [expr {[lindex $mn2_right end] - 0.6}]
set ms4_gate [expr {([lindex $ms4 0] + [lindex $ms4 1]) / 2.0}]
via1 $bar_end $ngate_y
hline m2 $bar_end $ms4_gate $ngate_y 0.16
via1 $ms4_gate $ngate_y
vline m2 [lindex $mpd 1] $ngate_y $yb 0.16
via1 [lindex $mpd 1] $yb

# EN to MSE, MIN, MIP and MPU, and out to the right edge on metal4
set en_x [expr {$W - 0.5}]
set en_via [expr {([lindex $mse 1] + [lindex $min 0]) / 2.0}]
rect m1 [expr {[lindex $mse 0] + 0.075}] [expr {$yb + 0.66}] [expr {[lindex $min 1] - 0.075}] [expr {$yb + 0.89}]
stack $en_via $small_pad 1 4
hline m4 $en_via $en_x $small_pad 0.3
stack $en_x $small_pad 2 4
rect m1 [expr {[lindex $mip 0] + 0.075}] 14.11 [expr {$en_x + 0.16}] 14.34
via1 $en_x 14.225
vline m2 $en_x $small_pad 14.225 0.16

# ENB from MIN to MPD's gate and to MIP
set enb_y 11.5
via1 [lindex $min 1] $yb
vline m2 [lindex $min 1] $yb $enb_y 0.16
set mpd_gate [expr {([lindex $mpd 0] + [lindex $mpd 1]) / 2.0}]
rect m1 [expr {$mpd_gate - 0.145}] [expr {$yb + 0.66}] [expr {$mpd_gate + 0.145}] [expr {$enb_y + 0.16}]
via1 $mpd_gate $enb_y
hline m2 [lindex $min 1] [lindex $mip 0] $enb_y 0.16
vline m2 [lindex $mip 0] $enb_y 15.0 0.16
via1 [lindex $mip 0] 15.0

# VDD to MIP and MPU
drop [lindex $mip 1] 15.4 16.6
drop [lindex $mpu 0] 15.4 16.6
rect m1 [expr {$vdd_right - 0.3}] 16.2 [expr {[lindex $mpu 0] + 0.115}] 16.6

# IOUT from its spine to the right edge
set iout_y [expr {[lindex $row_y 1] + [dict get $offset C]}]
via3 [dict get $spine C] $iout_y
hline m4 [dict get $spine C] [expr {$W - 0.35}] $iout_y 0.3
stack [expr {$W - 0.35}] $iout_y 2 4

# PORTS
pin VDD m2 0 $vdd_low $W $vdd_high
pin VSS m2 0 0 $W 2.0
pin IOUT m2 [expr {$W - 0.6}] [expr {$iout_y - 0.2}] $W [expr {$iout_y + 0.2}]
pin EN m2 [expr {$en_x - 0.2}] [expr {$small_pad - 0.2}] $W [expr {$small_pad + 0.2}]
