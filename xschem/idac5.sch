v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -170 0 1 {name=p2 lab=VSS}
T {SWITCHES} 340 -100 0 0 0.4 0.4 {}
T {REFERENCE} -220 200 0 0 0.4 0.4 {}
T {UNIT ARRAY} 340 200 0 0 0.4 0.4 {}
T {DUMMIES} 2820 200 0 0 0.4 0.4 {}
T {Drain-side switches, one 4/0.15 device per unit of the group (mult), so every path runs at the same current density.
The copies are set with mult rather than nf, because the kit bins an nf device by its total width but evaluates it at the finger width,
which leaves pclm negative at ss and stops the run (doc/failure_switch_nf_bins.md).
MSON has its gate at VDD only so that the always-on path matches the switched ones.
The drop is a few mV at tt with IOUT at 0.9 V. At 1.62 V the switches run in weak inversion and drop up to 0.13 V
at ss_cold (doc/failure_switch_drop.md), which costs headroom but leaves the units saturated.} 340 -250 0 0 0.25 0.25 {}
C {devices/iopin.sym} 2600 20 0 0 {name=p4 lab=IOUT}
N 420 20 820 20 {lab=IOUT}
N 820 20 1220 20 {lab=IOUT}
N 1220 20 1620 20 {lab=IOUT}
N 1620 20 2020 20 {lab=IOUT}
N 2020 20 2420 20 {lab=IOUT}
N 2420 20 2600 20 {lab=IOUT}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MSON W=4 L=0.15 nf=1 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
N 420 70 420 20 {lab=IOUT}
N 340 100 380 100 {lab=VDD}
C {devices/lab_pin.sym} 340 100 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 100 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {MSON, 24 x 4/0.15
one per MON unit} 480 85 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MS4 W=4 L=0.15 nf=1 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
N 820 70 820 20 {lab=IOUT}
N 740 100 780 100 {lab=D4}
C {devices/ipin.sym} 740 100 0 0 {name=p5 lab=D4}
C {devices/lab_pin.sym} 820 100 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {MS4, 16 x 4/0.15
one per MB4 unit} 880 85 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MS3 W=4 L=0.15 nf=1 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
N 1220 70 1220 20 {lab=IOUT}
N 1140 100 1180 100 {lab=D3}
C {devices/ipin.sym} 1140 100 0 0 {name=p6 lab=D3}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MS3, 8 x 4/0.15
one per MB3 unit} 1280 85 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MS2 W=4 L=0.15 nf=1 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
N 1620 70 1620 20 {lab=IOUT}
N 1540 100 1580 100 {lab=D2}
C {devices/ipin.sym} 1540 100 0 0 {name=p7 lab=D2}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {MS2, 4 x 4/0.15
one per MB2 unit} 1680 85 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MS1 W=4 L=0.15 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
N 2020 70 2020 20 {lab=IOUT}
N 1940 100 1980 100 {lab=D1}
C {devices/ipin.sym} 1940 100 0 0 {name=p8 lab=D1}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {MS1, 2 x 4/0.15
one per MB1 unit} 2080 85 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MS0 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
N 2420 70 2420 20 {lab=IOUT}
N 2340 100 2380 100 {lab=D0}
C {devices/ipin.sym} 2340 100 0 0 {name=p9 lab=D0}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {MS0, 1 x 4/0.15
one per MB0 unit} 2480 85 0 0 0.25 0.25 {}
N 420 130 420 250 {lab=drain_on}
N 420 250 420 370 {lab=drain_on}
C {devices/lab_pin.sym} 420 250 0 1 {name=l8 sig_type=std_logic lab=drain_on}
N 820 130 820 250 {lab=drain4}
N 820 250 820 370 {lab=drain4}
C {devices/lab_pin.sym} 820 250 0 1 {name=l9 sig_type=std_logic lab=drain4}
N 1220 130 1220 250 {lab=drain3}
N 1220 250 1220 370 {lab=drain3}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l10 sig_type=std_logic lab=drain3}
N 1620 130 1620 250 {lab=drain2}
N 1620 250 1620 370 {lab=drain2}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l11 sig_type=std_logic lab=drain2}
N 2020 130 2020 250 {lab=drain1}
N 2020 250 2020 370 {lab=drain1}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l12 sig_type=std_logic lab=drain1}
N 2420 130 2420 250 {lab=drain0}
N 2420 250 2420 370 {lab=drain0}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l13 sig_type=std_logic lab=drain0}
C {devices/iopin.sym} -200 300 0 1 {name=p3 lab=IREF}
N -200 300 -40 300 {lab=IREF}
N -40 300 20 300 {lab=IREF}
N 20 300 20 370 {lab=IREF}
N -40 300 -40 400 {lab=IREF}
N -40 400 -20 400 {lab=IREF}
N -40 400 -40 520 {lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MREF_3_4,MREF_3_5,MREF_4_4,MREF_4_5,MREF_5_4,MREF_5_5,MREF_6_4,MREF_6_5 W=2 L=8 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
N 20 430 20 460 {lab=VSS}
C {devices/lab_pin.sym} 20 460 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {MREF, 8 x 2/8
diode, IREF/8 a unit} 80 385 0 0 0.25 0.25 {}
N -40 520 360 520 {lab=IREF}
N 360 520 760 520 {lab=IREF}
N 760 520 1160 520 {lab=IREF}
N 1160 520 1560 520 {lab=IREF}
N 1560 520 1960 520 {lab=IREF}
N 1960 520 2360 520 {lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MON_1_2,MON_1_4,MON_1_5,MON_1_7,MON_2_1,MON_2_3,MON_2_6,MON_2_8,MON_3_1,MON_3_8,MON_4_2,MON_4_7,MON_5_2,MON_5_7,MON_6_1,MON_6_8,MON_7_1,MON_7_3,MON_7_6,MON_7_8,MON_8_2,MON_8_4,MON_8_5,MON_8_7 W=2 L=8 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
N 380 400 360 400 {lab=IREF}
N 360 400 360 520 {lab=IREF}
N 420 430 420 460 {lab=VSS}
C {devices/lab_pin.sym} 420 460 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {MON, 24 x 2/8
always on} 480 385 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MB4_1_1,MB4_1_8,MB4_2_2,MB4_2_4,MB4_2_5,MB4_2_7,MB4_3_7,MB4_4_8,MB4_5_1,MB4_6_2,MB4_7_2,MB4_7_4,MB4_7_5,MB4_7_7,MB4_8_1,MB4_8_8 W=2 L=8 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
N 780 400 760 400 {lab=IREF}
N 760 400 760 520 {lab=IREF}
N 820 430 820 460 {lab=VSS}
C {devices/lab_pin.sym} 820 460 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {MB4, 16 x 2/8
bit 4} 880 385 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MB3_1_3,MB3_1_6,MB3_3_2,MB3_4_1,MB3_5_8,MB3_6_7,MB3_8_3,MB3_8_6 W=2 L=8 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
N 1180 400 1160 400 {lab=IREF}
N 1160 400 1160 520 {lab=IREF}
N 1220 430 1220 460 {lab=VSS}
C {devices/lab_pin.sym} 1220 460 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {MB3, 8 x 2/8
bit 3} 1280 385 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MB2_3_3,MB2_3_6,MB2_6_3,MB2_6_6 W=2 L=8 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
N 1580 400 1560 400 {lab=IREF}
N 1560 400 1560 520 {lab=IREF}
N 1620 430 1620 460 {lab=VSS}
C {devices/lab_pin.sym} 1620 460 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {MB2, 4 x 2/8
bit 2} 1680 385 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MB1_4_3,MB1_5_6 W=2 L=8 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
N 1980 400 1960 400 {lab=IREF}
N 1960 400 1960 520 {lab=IREF}
N 2020 430 2020 460 {lab=VSS}
C {devices/lab_pin.sym} 2020 460 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {MB1, 2 x 2/8
bit 1} 2080 385 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MB0_4_6 W=2 L=8 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
N 2380 400 2360 400 {lab=IREF}
N 2360 400 2360 520 {lab=IREF}
N 2420 430 2420 460 {lab=VSS}
C {devices/lab_pin.sym} 2420 460 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {MB0, 1 x 2/8
bit 0} 2480 385 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 400 0 0 {name=MDUM_0_0,MDUM_0_1,MDUM_0_2,MDUM_0_3,MDUM_0_4,MDUM_0_5,MDUM_0_6,MDUM_0_7,MDUM_0_8,MDUM_0_9,MDUM_1_0,MDUM_1_9,MDUM_2_0,MDUM_2_9,MDUM_3_0,MDUM_3_9,MDUM_4_0,MDUM_4_9,MDUM_5_0,MDUM_5_3,MDUM_5_9,MDUM_6_0,MDUM_6_9,MDUM_7_0,MDUM_7_9,MDUM_8_0,MDUM_8_9,MDUM_9_0,MDUM_9_1,MDUM_9_2,MDUM_9_3,MDUM_9_4,MDUM_9_5,MDUM_9_6,MDUM_9_7,MDUM_9_8,MDUM_9_9 W=2 L=8 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
N 2920 370 2920 340 {lab=VSS}
N 2920 340 2860 340 {lab=VSS}
N 2860 340 2860 400 {lab=VSS}
N 2860 400 2880 400 {lab=VSS}
N 2860 400 2860 460 {lab=VSS}
N 2860 460 2920 460 {lab=VSS}
N 2920 430 2920 460 {lab=VSS}
C {devices/lab_pin.sym} 2920 460 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 400 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {MDUM, 37 x 2/8
ring and bit-0 partner} 2980 385 0 0 0.25 0.25 {}
T {Units are 2/8, each its own instance so that each draws its own mismatch. IOUT = IREF x (24 + code) / 8.
The 16 um2 gate sets the matching. The sigma of IOUT/IREF at code 16 is 0.23% over seeds 1 to 200
of benches/idac5_codes.sp at tt with MC_MM_SWITCH=1 (schematic), against 0.5% allowed.
The long channel lowers flicker noise and output conductance, and W/L = 1/4 keeps the saturation
voltage at 2.5 uA well below the 0.6 V at which IOUT must still hold its current.} -200 600 0 0 0.25 0.25 {}
T {Instances are named PREFIX_row_column after their place in the layout's 10 x 10 array.
R is MREF, A is MON, 4 to 0 are MB4 to MB0 and X is MDUM.
Every group except bit 0 is point-symmetric about the centre,
and the bit-0 unit pairs with the dummy at 5_3.

X X X X X X X X X X
X 4 A 3 A A 3 A 4 X
X A 4 A 4 4 A 4 A X
X A 3 2 R R 2 4 A X
X 3 A 1 R R 0 A 4 X
X 4 A X R R 1 A 3 X
X A 4 2 R R 2 3 A X
X A 4 A 4 4 A 4 A X
X 4 A 3 A A 3 A 4 X
X X X X X X X X X X} 1960 600 0 0 0.25 0.25 {}
