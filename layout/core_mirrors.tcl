load core_mirrors

proc device_in_box {name type cx cy hw hh args} { device $name $type [expr {$cx - $hw}] [expr {$cy - $hh}] {*}$args }

# GATE BELOW, SOURCE LEFT
proc pmos {name type w l cx yd {top 59.2}} {
    set hw [expr {$l / 2.0 + 0.715}]
    set hh [expr {$w / 2.0 + 0.655}]
    set cy [expr {$yd - 0.18 + $w / 2.0}]
    device_in_box $name $type $cx $cy $hw $hh w $w l $l nf 1 topc 0 botc 1 viagt 100
    set sx [expr {$cx - $l / 2.0 - 0.145}]
    rect m1 [expr {$sx - 0.115}] [expr {$yd + $w}] [expr {$sx + 0.115}] [expr {$cy + $hh}]
    rect m1 [expr {$cx - $hw + 0.025}] [expr {$cy + $hh - 0.115}] [expr {$cx + $hw - 0.025}] [expr {max($top, $cy + $hh + 0.115)}]
}

# GATE ABOVE, TAP BELOW
proc nmos {name type w l cx cy} {
    set hw [expr {$l / 2.0 + 0.715}]
    set hh [expr {$w / 2.0 + 0.63}]
    device_in_box $name $type $cx $cy $hw $hh w $w l $l nf 1 topc 1 botc 0 viagb 100
}

# DRAIN TO GATE
proc diode {cx side l gy1 gy2 dy} {
    set dx [expr {$cx + $side * ($l / 2.0 + 0.145)}]
    rect m1 [expr {min($cx, $dx) - 0.145}] $gy1 [expr {max($cx, $dx) + 0.145}] $gy2
    rect m1 [expr {$dx - 0.115}] [expr {min($gy1, $dy)}] [expr {$dx + 0.115}] [expr {max($gy2, $dy)}]
}

set W 69.4
set H 60.8

# SUPPLY STRAPS
rect m1 0 0 $W 2
rect m1 0 [expr {$H - 2}] $W $H
rect m2 0 [expr {$H - 2}] $W $H
rect via1 0.4 [expr {$H - 1.8}] [expr {$W - 0.4}] [expr {$H - 0.2}]
rect m1 0 3 1.2 $H

# MIM CAPACITORS
device_in_box CGP cap_mim_m3_1 17.93 43.0 15.93 15.2 w 30 l 30
device_in_box CGD cap_mim_m3_1 51.93 43.0 15.93 15.2 w 30 l 30
device_in_box CCAS cap_mim_m3_1 34.93 13.2 10.93 10.2 w 20 l 20
device_in_box CGT cap_mim_m3_1 57.93 13.2 10.93 10.2 w 20 l 20

# CAP BOTTOM PLATES
foreach x {8 44} {
    rect m3 $x 58.0 [expr {$x + 6}] [expr {$H - 0.2}]
    rect via2 [expr {$x + 0.3}] [expr {$H - 1.8}] [expr {$x + 5.7}] [expr {$H - 0.3}]
}
foreach x {35 58} {
    rect m3 $x 0.2 [expr {$x + 3}] 3.2
    rect m2 $x 0.2 [expr {$x + 3}] 1.9
    rect via2 [expr {$x + 0.2}] 0.4 [expr {$x + 2.8}] 1.7
    rect via1 [expr {$x + 0.2}] 0.4 [expr {$x + 2.8}] 1.7
}

# MIRROR ROW
set yd 51.8
pmos MDM pfet_01v8_lvt 6 0.5 19 $yd
pmos MRD pfet_01v8_lvt 1.2 0.5 22 $yd
pmos MSC pfet_01v8_lvt 3 0.5 25 $yd
pmos MST pfet_01v8_lvt 3 0.5 28 $yd
pmos MDP pfet_01v8_lvt 6 0.5 40 $yd
rect nwell 17.77 50.7 29.23 58.54
set gy1 [expr {$yd - 0.435}]
set gy2 [expr {$yd - 0.205}]
diode 19 1 0.5 $gy1 $gy2 $yd
diode 40 1 0.5 $gy1 $gy2 $yd

# VGP GATE LINE
rect m1 21.77 $gy1 30.66 $gy2
via1 30.5 [expr {($gy1 + $gy2) / 2}]
pad m1 30.5 [expr {($gy1 + $gy2) / 2}] 0.16 0.2

# GATE FILTER RESISTORS
# Magic counts each bend of the snake short, so ten 18.3 um folds extract as 180 um.
set rl 18.3
set rcy 40.4
set rhw [expr {9 * 0.415 + 0.74}]
set rhh [expr {$rl / 2.0 + 0.565}]
device_in_box RGP res_high_po_0p35 23.13 $rcy $rhw $rhh w 0.35 l $rl nx 10 snake 1 guard 1
device_in_box RGD res_high_po_0p35 44.13 $rcy $rhw $rhh w 0.35 l $rl nx 10 snake 1 guard 1
set ty [expr {$rcy - $rl / 2.0}]
foreach cx {23.13 44.13} {
    foreach tx [list [expr {$cx - 3.735}] [expr {$cx + 3.735}]] {
        rect mcon [expr {$tx - 0.085}] [expr {$ty + 0.3}] [expr {$tx + 0.085}] [expr {$ty + 1.9}]
        rect m1 [expr {$tx - 0.16}] [expr {$ty + 0.2}] [expr {$tx + 0.16}] [expr {$ty + 2.0}]
    }
}
set vy [expr {$ty + 1.0}]
rect m1 26.865 [expr {$vy - 0.16}] 30.66 [expr {$vy + 0.16}]
via1 30.5 $vy
via1 19.395 $vy
via1 40.395 $vy
via1 47.865 $vy

# MODE GATE
# MODE and EN nanded, MIE beside MIP and MINE beside MIN
nmos MIN nfet_01v8 2 0.15 4.5 4.5
nmos MINE nfet_01v8 2 0.15 6.6 4.5
pmos MIP pfet_01v8 2 0.15 4.5 8.18 0
pmos MIE pfet_01v8 2 0.15 2.4 8.18 0
rect nwell 1.345 7.08 5.555 10.92
rect m1 3.735 1.0 5.265 2.985
rect m1 5.835 1.0 7.365 2.985
rect m1 6.705 2.87 6.935 3.6
rect m1 0.6 10.54 5.3 10.94
rect m1 4.355 5.66 4.645 7.975
rect m1 3.0 6.05 4.645 6.35
via1 3.0 6.2
# NM
rect m1 4.605 3.8 6.495 4.1
# MODEB from both drain pairs
via1 4.28 4.9
via1 4.72 8.6
via1 2.62 8.8
rect m2 4.08 0 4.48 8.96
rect m2 2.46 8.44 4.88 8.96
# EN to MINE from the EN line, and to MIE on metal2
rect m1 6.455 5.66 6.745 11.46
rect m1 2.255 6.74 2.545 7.975
via1 2.4 6.9
rect m2 1.6 6.74 2.56 7.06
rect m2 1.6 6.74 2.0 11.5

# CASCODE REPLICA
nmos MCR nfet_01v8 1.76 0.15 9.0 4.5
diode 9.0 -1 0.15 5.385 5.615 5.225
rect m1 8.235 1.0 9.765 3.105
via1 8.78 5.0
via1 9.22 3.7

# TOP REPLICA IN DEEP N-WELL
# The deep n-well is kept 4.5 um from the n-wells of MIP and MENP (nwell.7).
nmos MTR nfet_01v8_lvt 3 0.15 13.5 17.5
diode 13.5 1 0.15 19.005 19.235 18.845
rect m1 13.165 15.37 13.395 15.845
rect m1 12.84 15.17 13.395 15.57
via1 13.0 15.37
via1 13.72 18.3
box values [u 10.525] [u 13.185] [u 16.475] [u 21.815]
sky130::deep_nwell_draw
rect mcon 10.41 14.0 10.58 21.0
rect m1 10.38 13.94 10.61 21.06
rect m1 0.6 17.3 10.61 17.7

# SOURCE RESISTOR
device_in_box RS res_high_po_1p41 19.5 12.9 1.27 10.395 w 1.41 l 15.5 guard 1 viagb 100
rect m1 18.845 2.5 20.155 3.2
rect m1 18.255 1.0 20.745 2.62
via1 19.5 21.6

# POWER-DOWN
# EN's inverter and the gate-line switches sit under CCAS and CGT along the
# bottom strap. A met1 line from the left spine gives the PMOS devices VDD.
nmos MENN nfet_01v8 1 0.15 22.6 4.0
pmos MENP pfet_01v8 2 0.15 22.6 8.18 12.1
nmos MOFFCAS nfet_01v8 1 0.15 25.0 4.0
nmos MOFFGT nfet_01v8 1 0.15 27.3 4.0
pmos MOFFGP pfet_01v8 1 0.15 32.0 9.7 12.1
pmos MOFFGD pfet_01v8 1 0.15 50.4 9.7 12.1
rect m1 0.6 11.7 51.165 12.1
foreach cx {22.6 25.0 27.3} {
    rect m1 [expr {$cx - 0.335}] 2.87 [expr {$cx - 0.105}] 3.345
    rect m1 [expr {$cx - 0.765}] 1.0 [expr {$cx + 0.765}] 2.985
    via1 [expr {$cx + 0.22}] 4.0
}
rect m1 22.455 4.505 22.745 7.975

# EN from the left edge to the inverters and the pull-up gates
rect m2 0 11.1 2.16 11.5
via1 2.0 11.3
rect m1 1.84 11.14 21.3 11.46
rect m1 21.0 7.2 21.3 11.46
rect m1 21.0 7.2 50.545 7.5
rect m1 31.855 7.2 32.145 9.495
rect m1 50.255 7.2 50.545 9.495

# ENB to the bottom edge and the pull-down gates
via1 22.82 8.6
rect m2 22.62 0 23.02 8.76
rect m2 22.62 6.14 23.56 6.46
via1 23.4 6.3
rect m1 23.24 6.15 27.445 6.45
foreach cx {25.0 27.3} { rect m1 [expr {$cx - 0.145}] 4.505 [expr {$cx + 0.145}] 6.45 }

# Switch drains to their lines
rect m2 25.06 3.84 26.2 4.16
rect m2 25.8 1.3 26.2 4.16
rect m2 27.36 3.84 28.595 4.16
via1 32.22 10.2
rect m2 30.3 10.04 32.38 10.36
via1 50.62 10.2
rect m2 50.46 10.04 52.2 10.36

# CASCODE GATE LINE
# EN's second inverter drives VCP, with MCPN between MCR and RS and MCPP
# beside MENP. CCP sits over the MODE gate, clear of the core's VDD bridge
# below it, and its top plate is reached over its bottom-plate strip.
nmos MCPN nfet_01v8 2 0.15 16.5 4.5
pmos MCPP pfet_01v8 2 0.15 24.9 8.18 12.1
rect nwell 21.545 7.08 25.955 11.7
rect m1 15.735 1.0 17.265 2.985
rect m1 16.165 2.87 16.395 3.6
rect m1 16.355 5.66 16.645 11.46
rect m1 24.755 7.2 25.045 7.975
via1 16.72 4.5
via1 25.12 9.2
rect m2 16.56 4.34 21.7 4.66
rect m2 21.3 9.04 25.28 9.4
rect m2 21.3 0 21.7 23.0
set ccp [device CCP cap_mim_m3_1 3.0 6.4 w 15 l 15]
stack 21.5 22.8 2 4
rect m4 [expr {[lindex $ccp 0] + 8.0}] 22.5 21.85 23.1
rect m4 [expr {[lindex $ccp 0] + 8.0}] 19.0 [expr {[lindex $ccp 0] + 8.6}] 23.1
stack_area 11.0 1.0 12.0 1.8 1 3
rect m3 10.9 1.0 12.1 [expr {[lindex $ccp 1] + 0.5}]

# KEEPER
# The pull-up pair shares a row on the VDD line under CCAS and CGT, away
# from the mirror row. MKN stands above MKP2 on a VSS line that also takes
# the pull-up gates.
rect m1 51.165 11.7 66.5 12.1
set kp1 [device MKP1 pfet_01v8 21.6 11.9 w 1 l 20 nf 1 topc 1 botc 0 viagb 100]
set kp2 [device MKP2 pfet_01v8 44.0 11.9 w 1 l 20 nf 1 topc 1 botc 0 viagb 100]
rect nwell [lindex $kp1 2] [lindex $kp1 1] [lindex $kp2 0] [lindex $kp1 3]
set kny [expr {[lindex $kp1 3] + 1.2}]
set kn [device MKN nfet_01v8 55.0 $kny w 1 l 8 nf 1 topc 1 botc 0 viagb 100]
# The pull-up wells reach the wells of MCPP and the gate-line switches
rect nwell 30.945 11.0 33.055 11.7
rect nwell 49.345 11.0 51.455 11.7
# MKP1 source to the VDD line, KP across to MKP2
rect m1 22.055 11.9 22.285 12.5
rect m1 42.345 12.7 44.685 13.0
# VSS line over the row for both gates and MKN
set yvss [expr {$kny - 0.05}]
rect m1 31.8 [expr {$yvss - 0.175}] 64.4 [expr {$yvss + 0.175}]
foreach x {31.95 54.0} { rect m1 [expr {$x - 0.15}] 13.58 [expr {$x + 0.15}] $yvss }
via1 47.2 1.0
via1 47.2 $yvss
rect m2 47.0 0.84 47.4 [expr {$yvss + 0.16}]
rect m1 55.455 [expr {$kny - 0.1}] 55.685 [expr {$kny + 0.6}]
# MKN diode and KEEP down to the bottom edge
rect m1 63.745 [expr {$kny + 1.2}] 63.975 [expr {$kny + 1.865}]
rect m1 63.5 [expr {$kny + 1.635}] 63.975 [expr {$kny + 1.865}]
via1 63.86 [expr {$kny + 0.975}]
via1 64.86 12.9
rect m2 63.7 [expr {$kny + 0.815}] 65.1 [expr {$kny + 1.135}]
rect m2 64.7 0 65.1 [expr {$kny + 1.135}]

# METAL2 ROUTES
set nd 54.9
set ir 55.9
set np 56.9
rect m2 0 [expr {$nd - 0.2}] 19.595 [expr {$nd + 0.2}]
rect m2 19.195 $vy 19.595 [expr {$nd + 0.2}]
via1 19.395 $nd
rect m2 0 [expr {$ir - 0.2}] 22.595 [expr {$ir + 0.2}]
rect m2 22.195 52.7 22.595 [expr {$ir + 0.2}]
via1 22.395 52.7
rect m2 0 [expr {$np - 0.2}] 40.595 [expr {$np + 0.2}]
rect m2 40.195 $vy 40.595 [expr {$np + 0.2}]
via1 40.395 54.4
via1 25.395 53.4
via1 28.395 53.4

# VCAS
# Cap via stacks stay 1.2 um clear of the bottom plates (capm.2b).
rect m2 25.195 25.5 25.595 53.4
rect m2 8.58 5.0 8.98 25.9
rect m2 8.58 25.5 25.595 25.9
via2 24.6 25.7
via3 25.1 25.7
rect m4 24.8 22.9 25.4 26.0
via2 26.0 1.3
via3 26.5 1.3
rect m3 25.65 0.95 26.85 1.65
rect m4 26.2 1.0 26.8 3.6
rect m2 25.8 0 26.2 1.3

# VGT
rect m2 28.195 0 28.595 53.4
rect m2 13.52 18.3 13.92 24.6
rect m2 13.52 24.2 28.595 24.6
via2 28.395 25.0
via3 28.9 25.0
rect m3 28.05 24.65 29.25 25.35
rect m4 28.6 24.7 48.3 25.3
rect m4 47.5 22.9 48.3 25.3

# VGP
rect m2 30.3 0 30.7 [expr {($gy1 + $gy2) / 2}]
via2 30.5 26.1
via3 31.0 26.1
rect m3 30.15 25.75 31.35 26.45
rect m4 30.7 25.8 31.3 28.3

# VGPD
rect m2 47.865 [expr {$vy - 0.2}] 52.2 [expr {$vy + 0.2}]
rect m2 51.8 0 52.2 $vy
via2 52.0 26.1
via3 52.5 26.1
rect m3 51.65 25.75 52.85 26.45
rect m4 52.2 25.8 52.8 28.3

# S
rect m2 9.22 3.5 13.2 3.9
rect m2 12.8 3.5 13.2 15.37
rect m2 12.8 15.17 19.7 15.57
rect m2 19.3 15.17 19.7 21.6

# MODE
rect m2 0 6.0 3.0 6.4

# PORTS
pin VDD m2 0 [expr {$H - 2}] $W $H
pin VSS m1 0 0 $W 2
pin NDM m2 0 [expr {$nd - 0.2}] 0.4 [expr {$nd + 0.2}]
pin NDP m2 0 [expr {$np - 0.2}] 0.4 [expr {$np + 0.2}]
pin IREFDP m2 0 [expr {$ir - 0.2}] 0.4 [expr {$ir + 0.2}]
pin VCAS m2 25.8 0 26.2 0.4
pin VGT m2 28.195 0 28.595 0.4
pin VGP m2 30.3 0 30.7 0.4
pin VGPD m2 51.8 0 52.2 0.4
pin MODE m2 0 6.0 0.4 6.4
pin MODEB m2 4.08 0 4.48 0.4
pin EN m2 0 11.1 0.4 11.5
pin ENB m2 22.62 0 23.02 0.4
pin VCP m2 21.3 0 21.7 0.4
pin KEEP m2 64.7 0 65.1 0.4
