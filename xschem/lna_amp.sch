v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT STAGE} -300 -640 0 0 0.4 0.4 {}
T {AC COUPLING} 340 -640 0 0 0.4 0.4 {}
T {M_TOP AND M_BOTTOM} 760 -640 0 0 0.4 0.4 {}
T {M_PAR} 1760 -640 0 0 0.4 0.4 {}
T {OUTPUT} 3640 -640 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 220 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 100 0 0 {name=p3 lab=RFIN}
C {devices/opin.sym} 3900 -160 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} 20 -40 0 0 {name=p5 lab=VCAS}
C {devices/ipin.sym} 460 -120 0 0 {name=p6 lab=VGT}
C {devices/ipin.sym} 20 -400 0 0 {name=p7 lab=VGP}
C {devices/ipin.sym} 2720 -400 0 0 {name=p8 lab=VGPD}
C {devices/ipin.sym} 1220 -40 0 0 {name=p9 lab=MODE}
C {devices/ipin.sym} 1220 -400 0 0 {name=p10 lab=MODEB}
C {devices/ipin.sym} 560 -160 0 0 {name=p11 lab=ENB}
C {devices/ipin.sym} 230 -100 0 0 {name=p12 lab=KEEP}
C {devices/ipin.sym} 1700 200 0 0 {name=p13 lab=VCP}
N -300 -500 3320 -500 {lab=VDD}
N -300 220 1320 220 {lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=MPL W=102 L=0.5 nf=17 mult=1 ad=15.66 as=15.66 pd=113.22 ps=113.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 120 -430 120 -500 {lab=VDD}
N 20 -400 80 -400 {lab=VGP}
N 120 -400 170 -400 {lab=VDD}
C {devices/lab_pin.sym} 170 -400 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 120 -370 120 -260 {lab=B}
T {M1 load, 17 units of the DM diode.
Its noise enters at B and
cancels with M1's} 240 -440 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po.sym} 0 -260 1 1 {name=RF W=1.41 L=1.9 model=res_high_po spiceprefix=X mult=1}
N 30 -260 120 -260 {lab=B}
N -30 -260 -120 -260 {lab=RFIN}
N -120 -260 -120 100 {lab=RFIN}
N 0 -240 0 -210 {lab=VSS}
C {devices/lab_pin.sym} 0 -210 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {Rf about 715 ohm with its
heads. Cancelling ratio
1 + Rf/Rs = 15, 2Rf/Rs
near 29 unloaded} -290 -370 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 0 {name=M1C W=60 L=0.15 nf=10 mult=1 ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 -260 120 -70 {lab=B}
N 20 -40 80 -40 {lab=VCAS}
N 120 -40 170 -40 {lab=VSS}
C {devices/lab_pin.sym} 170 -40 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 120 -10 120 70 {lab=D1}
C {devices/lab_wire.sym} 120 30 0 1 {name=l29 sig_type=std_logic lab=D1}
T {cascode, holds the M1 drain at the
replica level, so M1 and M_bottom
see one Vds} 240 -80 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M1 W=139.2 L=0.18 nf=20 mult=1 ad=20.184 as=22.2024 pd=145.0 ps=159.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -300 100 -120 100 {lab=RFIN}
N -120 100 80 100 {lab=RFIN}
N 120 100 170 100 {lab=VSS}
C {devices/lab_pin.sym} 170 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 120 130 120 220 {lab=VSS}
T {gm1 20 mS at 1.75 mA (gm/Id 12),
so Rin is near 1/gm1 = 50 ohm.
L 0.18 as in M_bottom} 240 80 0 0 0.25 0.25 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -260 3 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 120 -260 340 -260 {lab=B}
N 340 -260 370 -260 {lab=B}
C {devices/lab_wire.sym} 190 -260 0 1 {name=l28 sig_type=std_logic lab=B}
N 430 -260 520 -260 {lab=G}

C {sky130_fd_pr/res_high_po.sym} 340 -160 0 1 {name=RK W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 340 -190 340 -260 {lab=B}
N 340 -130 340 -100 {lab=KEEP}
N 230 -100 340 -100 {lab=KEEP}
N 360 -160 390 -160 {lab=VSS}
C {devices/lab_pin.sym} 390 -160 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {Keeper feed, about 45 kohm.
It holds B, and through Rf
RFIN and the board
capacitor, at KEEP in
power-down, and hides the
keeper's own capacitance
from B at RF} 150 -242 0 0 0.25 0.25 {}
T {Cb 1.8 pF, with Rb a high-pass
corner near 4 MHz} 450 -370 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po.sym} 520 -200 0 0 {name=RB W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
N 520 -260 520 -230 {lab=G}
N 500 -200 470 -200 {lab=VSS}
C {devices/lab_pin.sym} 470 -200 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 520 -170 520 -120 {lab=VGT}
N 520 -120 460 -120 {lab=VGT}
C {sky130_fd_pr/nfet_01v8.sym} 680 -160 0 0 {name=MOFFG W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 700 -190 700 -260 {lab=G}
N 560 -160 660 -160 {lab=ENB}
N 700 -130 700 -110 {lab=VSS}
C {devices/lab_pin.sym} 700 -110 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 700 -160 740 -160 {lab=VSS}
C {devices/lab_pin.sym} 740 -160 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {G to VSS in power-down, so Cb shunts
B at RF and a transmitter's swing
stays off M_top's gate. 10/0.15 um
in two fingers around one drain holds
G within 0.08 V at +10 dBm} 760 -180 0 0 0.25 0.25 {}

T {Rb about 21 kohm from the
M_top gate-bias replica} 560 -120 0 0 0.25 0.25 {}

N 520 -260 720 -260 {lab=G}
C {devices/lab_wire.sym} 620 -260 0 1 {name=l30 sig_type=std_logic lab=G}
N 720 -260 780 -260 {lab=G}
N 720 -260 720 -330 {lab=G}
N 720 -330 1260 -330 {lab=G}
N 1260 -330 1260 -260 {lab=G}
N 1260 -260 1280 -260 {lab=G}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -260 0 0 {name=MTA W=12 L=0.15 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 820 -290 820 -500 {lab=VDD}
N 820 -230 820 -160 {lab=OX}
N 820 -260 930 -260 {lab=OX}
N 930 -260 930 -160 {lab=OX}
T {M_top, fixed half. Lvt with its body on
its source (deep n-well), so no gmb loads OX.
The two 12/0.15 um halves give 9.0 mS at
0.97 mA, gm_bottom/gm_top = 10.3 at tt} 960 -320 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MBA W=285.6 L=0.18 nf=40 mult=1 ad=41.412 as=43.4826 pd=297.2 ps=312.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=l6 sig_type=std_logic lab=RFIN}
N 820 70 820 -160 {lab=OX}
N 820 100 870 100 {lab=VSS}
C {devices/lab_pin.sym} 870 100 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 820 130 820 220 {lab=VSS}
T {M_bottom, fixed half, 2.05 x M1
at M1's Vgs and Vds. L 0.18 rather
than 0.15 about halves its gds at OX,
for a least gain of 18.43 dB at
ff_hot (high mode, extracted)} 940 40 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=SWT W=20 L=0.15 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 -430 1320 -500 {lab=VDD}
N 1220 -400 1280 -400 {lab=MODEB}
N 1320 -400 1370 -400 {lab=VDD}
C {devices/lab_pin.sym} 1370 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 1320 -370 1320 -290 {lab=DTB}
C {devices/lab_wire.sym} 1320 -330 0 1 {name=l32 sig_type=std_logic lab=DTB}
T {mode switch in the M_top drain.
20/0.15 um drops 70 mV at 0.47 mA
(tt), and MTB keeps 1.2 V above
its Vdsat} 1450 -460 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -260 0 0 {name=MTB W=12 L=0.15 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1320 -230 1320 -160 {lab=OX}
N 1320 -260 1430 -260 {lab=OX}
N 1430 -260 1430 -160 {lab=OX}
T {M_top, switched half, equal to MTA,
so low mode halves gm_top with
gm_bottom and keeps the ratio} 1460 -290 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 -40 0 0 {name=SWB W=200 L=0.15 nf=20 mult=1 ad=29.0 as=31.9 pd=205.8 ps=226.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 -70 1320 -160 {lab=OX}
N 1220 -40 1280 -40 {lab=MODE}
N 1320 -40 1370 -40 {lab=VSS}
C {devices/lab_pin.sym} 1370 -40 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 1320 -10 1320 70 {lab=DBB}
C {devices/lab_wire.sym} 1320 30 0 1 {name=l33 sig_type=std_logic lab=DBB}
T {mode switch in the drain,
4 ohm, 15 mV at 3.8 mA} 1450 -60 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MBB W=285.6 L=0.18 nf=40 mult=1 ad=41.412 as=43.4826 pd=297.2 ps=312.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l10 sig_type=std_logic lab=RFIN}
N 1320 100 1370 100 {lab=VSS}
C {devices/lab_pin.sym} 1370 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 1320 130 1320 220 {lab=VSS}
T {M_bottom, switched half,
off in low mode} 1450 80 0 0 0.25 0.25 {}

N 820 -160 930 -160 {lab=OX}
N 930 -160 1320 -160 {lab=OX}
N 1320 -160 1430 -160 {lab=OX}
N 1430 -160 1820 -160 {lab=OX}
N 1820 -160 2320 -160 {lab=OX}
N 2320 -160 2820 -160 {lab=OX}
N 2820 -160 3320 -160 {lab=OX}
N 3320 -160 3670 -160 {lab=OX}
C {devices/lab_wire.sym} 3560 -160 0 1 {name=l31 sig_type=std_logic lab=OX}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=MPA W=120 L=0.5 nf=20 mult=1 ad=17.4 as=19.14 pd=125.8 ps=138.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1820 -430 1820 -500 {lab=VDD}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l12 sig_type=std_logic lab=VGP}
N 1820 -400 1870 -400 {lab=VDD}
C {devices/lab_pin.sym} 1870 -400 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 1820 -370 1820 -290 {lab=PA}
C {devices/lab_wire.sym} 1820 -330 0 1 {name=l34 sig_type=std_logic lab=PA}
T {M_par, fixed part and half,
20 units of the DM diode, 2.0 mA} 1950 -440 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -260 0 0 {name=MPCA W=120 L=0.35 nf=8 mult=1 ad=17.4 as=21.75 pd=122.32 ps=152.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -260 0 0 {name=l14 sig_type=std_logic lab=VCP}
N 1820 -260 1870 -260 {lab=VDD}
C {devices/lab_pin.sym} 1870 -260 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 1820 -230 1820 -160 {lab=OX}
T {cascode with its gate on VCP, at VSS
while running and VDD in power-down. As
wide as MPA, its |Vgs| at 2.0 mA holds
PA at 0.90 V against B's 0.81 V (tt),
so M_par and the M1 load keep one
ratio over corners} 1950 -310 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -400 0 0 {name=MPB W=120 L=0.5 nf=20 mult=1 ad=17.4 as=19.14 pd=125.8 ps=138.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2320 -430 2320 -500 {lab=VDD}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l16 sig_type=std_logic lab=VGP}
N 2320 -400 2370 -400 {lab=VDD}
C {devices/lab_pin.sym} 2370 -400 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 2320 -370 2320 -290 {lab=PB}
C {devices/lab_wire.sym} 2320 -330 0 1 {name=l35 sig_type=std_logic lab=PB}
T {M_par, fixed part,
switched half} 2450 -440 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -260 0 0 {name=MPCB W=120 L=0.35 nf=8 mult=1 ad=17.4 as=21.75 pd=122.32 ps=152.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 -260 0 0 {name=l18 sig_type=std_logic lab=VCPB}
N 2320 -260 2370 -260 {lab=VDD}
C {devices/lab_pin.sym} 2370 -260 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 2320 -230 2320 -160 {lab=OX}
T {cascode and mode switch in one,
sized as MPCA. VCPB is VCP in high
mode and VDD in low mode or
power-down} 2450 -300 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -400 0 0 {name=MDA W=60 L=0.5 nf=10 mult=1 ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2820 -430 2820 -500 {lab=VDD}
N 2720 -400 2780 -400 {lab=VGPD}
N 2820 -400 2870 -400 {lab=VDD}
C {devices/lab_pin.sym} 2870 -400 0 1 {name=l20 sig_type=std_logic lab=VDD}
N 2820 -370 2820 -290 {lab=PD}
C {devices/lab_wire.sym} 2820 -330 0 1 {name=l36 sig_type=std_logic lab=PD}
T {M_par, DP part, fixed half. 10 units
of the DP diode, so one DP step moves
I_top 3 to 4% and DP spans about
+50% and -40%} 2950 -470 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -260 0 0 {name=MDCA W=75 L=0.35 nf=5 mult=1 ad=13.05 as=13.05 pd=91.74 ps=91.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 -260 0 0 {name=l21 sig_type=std_logic lab=VCP}
N 2820 -260 2870 -260 {lab=VDD}
C {devices/lab_pin.sym} 2870 -260 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 2820 -230 2820 -160 {lab=OX}
T {DP part cascode, gate on VCP.
75/0.35 um holds PD at 0.87 V,
within 30 mV of PA (tt), so both
parts of M_par see one drain level} 2950 -300 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -400 0 0 {name=MDB W=60 L=0.5 nf=10 mult=1 ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3320 -430 3320 -500 {lab=VDD}
C {devices/lab_pin.sym} 3280 -400 0 0 {name=l23 sig_type=std_logic lab=VGPD}
N 3320 -400 3370 -400 {lab=VDD}
C {devices/lab_pin.sym} 3370 -400 0 1 {name=l24 sig_type=std_logic lab=VDD}
N 3320 -370 3320 -290 {lab=DB}
C {devices/lab_wire.sym} 3320 -330 0 1 {name=l37 sig_type=std_logic lab=DB}
T {M_par, DP part,
switched half} 3450 -440 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -260 0 0 {name=MDCB W=75 L=0.35 nf=5 mult=1 ad=13.05 as=13.05 pd=91.74 ps=91.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3280 -260 0 0 {name=l25 sig_type=std_logic lab=VCPB}
N 3320 -260 3370 -260 {lab=VDD}
C {devices/lab_pin.sym} 3370 -260 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 3320 -230 3320 -160 {lab=OX}
T {DP part cascode and mode
switch, sized as MDCA} 3450 -280 0 0 0.25 0.25 {}

T {CASCODE GATE SWITCH} 1640 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 20 0 0 {name=MHP W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1720 -10 1720 -40 {lab=VDD}
C {devices/lab_pin.sym} 1720 -40 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 1720 20 1760 20 {lab=VDD}
C {devices/lab_pin.sym} 1760 20 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 140 0 0 {name=MHN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1720 170 1720 180 {lab=VSS}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 1720 140 1760 140 {lab=VSS}
C {devices/lab_pin.sym} 1760 140 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 1620 50 1650 50 {lab=MODEB}
C {devices/lab_pin.sym} 1620 50 0 0 {name=l53 sig_type=std_logic lab=MODEB}
N 1680 20 1650 20 {lab=MODEB}
N 1650 20 1650 50 {lab=MODEB}
N 1650 50 1650 140 {lab=MODEB}
N 1650 140 1680 140 {lab=MODEB}
N 1720 50 1720 80 {lab=HIGH}
N 1720 80 1720 110 {lab=HIGH}
N 1720 80 1840 80 {lab=HIGH}
C {devices/lab_wire.sym} 1780 80 0 1 {name=l54 sig_type=std_logic lab=HIGH}
T {inverse of MODEB, high only
in high mode with EN high} 1450 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 20 0 0 {name=MCPU W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1920 -10 1920 -40 {lab=VDD}
C {devices/lab_pin.sym} 1920 -40 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 1920 20 1970 20 {lab=VDD}
C {devices/lab_pin.sym} 1970 20 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 1920 50 1920 110 {lab=VCPB}
C {devices/lab_wire.sym} 1920 80 0 1 {name=l46 sig_type=std_logic lab=VCPB}
N 1880 20 1840 20 {lab=HIGH}
N 1840 20 1840 80 {lab=HIGH}
N 1840 80 1840 140 {lab=HIGH}
N 1840 140 1880 140 {lab=HIGH}
T {lifts VCPB to VDD in low mode and
in power-down, which turns MPCB
and MDCB off. On HIGH rather than
MODE, so VCPB reaches a full VDD} 2050 -20 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1900 140 0 0 {name=MCPS W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1920 140 1970 140 {lab=VSS}
C {devices/lab_pin.sym} 1970 140 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 1920 170 1920 200 {lab=VCP}
N 1700 200 1920 200 {lab=VCP}
T {passes VCP to the switched half's
cascode gates in high mode. 10/0.15 um,
so in band they share VCP's decoupling} 2050 110 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po.sym} 3700 -160 3 0 {name=RO W=5.73 L=1.6 model=res_high_po spiceprefix=X mult=8}
N 3700 -140 3700 -110 {lab=VSS}
C {devices/lab_pin.sym} 3700 -110 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 3730 -160 3900 -160 {lab=OUT}
T {20 ohm in series with OUT
damps its capacitance above
the band, so Rollett K stays
above 1 to 10 GHz} 3620 -60 0 0 0.25 0.25 {}
