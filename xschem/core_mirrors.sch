v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DM DIODE AND FILTER} -300 -640 0 0 0.4 0.4 {}
T {MIRRORS AND REPLICAS} 650 -640 0 0 0.4 0.4 {}
T {DP DIODE AND FILTER} -300 240 0 0 0.4 0.4 {}
T {MODE GATE} 850 240 0 0 0.4 0.4 {}
T {CASCODE GATE LINE} 2000 240 0 0 0.4 0.4 {}
T {KEEPER} 2500 240 0 0 0.4 0.4 {}
T {EN INVERTER} 1500 240 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 100 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -300 0 0 {name=p3 lab=NDM}
C {devices/iopin.sym} -300 550 0 0 {name=p4 lab=NDP}
C {devices/opin.sym} 820 -340 0 0 {name=p5 lab=IREFDP}
C {devices/opin.sym} 1250 -250 0 0 {name=p6 lab=VCAS}
C {devices/opin.sym} 2050 -250 0 0 {name=p7 lab=VGT}
C {devices/opin.sym} 560 -220 0 0 {name=p8 lab=VGP}
C {devices/opin.sym} 560 550 0 0 {name=p9 lab=VGPD}
C {devices/ipin.sym} 900 550 0 0 {name=p10 lab=MODE}
C {devices/opin.sym} 1300 550 0 0 {name=p11 lab=MODEB}
C {devices/ipin.sym} 1500 550 0 0 {name=p12 lab=EN}
C {devices/opin.sym} 1900 550 0 0 {name=p13 lab=ENB}
C {devices/opin.sym} 2300 550 0 0 {name=p14 lab=VCP}
C {devices/opin.sym} 2800 620 0 0 {name=p15 lab=KEEP}
N -300 -500 1520 -500 {lab=VDD}
N -300 100 1950 100 {lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MDM W=6 L=0.5 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -430 20 -500 {lab=VDD}
N 20 -400 70 -400 {lab=VDD}
C {devices/lab_pin.sym} 70 -400 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -20 -400 -60 -400 {lab=NDM}
N -60 -400 -60 -300 {lab=NDM}
N -300 -300 -60 -300 {lab=NDM}
N -60 -300 20 -300 {lab=NDM}
N 20 -370 20 -300 {lab=NDM}
T {DM diode, one 6 um unit carries
the DM DAC's 100 uA} 130 -450 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po.sym} 250 -300 3 0 {name=RGP W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 20 -300 220 -300 {lab=NDM}
N 250 -280 250 -250 {lab=VSS}
C {devices/lab_pin.sym} 250 -250 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {gate filter, about 190 kohm} 130 -215 0 0 0.25 0.25 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 2 0 {name=CGP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 280 -300 400 -300 {lab=VGP}
N 400 -370 400 -300 {lab=VGP}
N 400 -430 400 -500 {lab=VDD}
N 400 -300 500 -300 {lab=VGP}
N 500 -300 500 -220 {lab=VGP}
N 500 -220 560 -220 {lab=VGP}

C {sky130_fd_pr/pfet_01v8.sym} 480 -150 2 1 {name=MOFFGP W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 500 -180 500 -220 {lab=VGP}
N 500 -120 500 -90 {lab=VDD}
C {devices/lab_pin.sym} 500 -90 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 500 -150 540 -150 {lab=VDD}
C {devices/lab_pin.sym} 540 -150 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 460 -150 430 -150 {lab=EN}
C {devices/lab_pin.sym} 430 -150 0 0 {name=l17 sig_type=std_logic lab=EN}
T {VGP to VDD while EN is low.
1/0.15 um, for leakage, since
the gate filter sets the wake-up} 380 -70 0 0 0.25 0.25 {}
T {1.8 pF to VDD, corner near
450 kHz, so the x17 to x42
mirrors add no RF noise} 430 -470 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=MRD W=1.2 L=0.5 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 500 -300 680 -300 {lab=VGP}
N 680 -300 680 -400 {lab=VGP}
N 720 -430 720 -500 {lab=VDD}
N 720 -400 770 -400 {lab=VDD}
C {devices/lab_pin.sym} 770 -400 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 720 -370 720 -340 {lab=IREFDP}
N 720 -340 820 -340 {lab=IREFDP}
T {DP reference, one fifth of
the DM current, so DP
scales with DM} 850 -470 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -400 0 0 {name=MSC W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 680 -300 1080 -300 {lab=VGP}
N 1080 -300 1080 -400 {lab=VGP}
N 1120 -430 1120 -500 {lab=VDD}
N 1120 -400 1170 -400 {lab=VDD}
C {devices/lab_pin.sym} 1170 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 1120 -370 1120 -250 {lab=VCAS}
N 1120 -250 1120 -200 {lab=VCAS}
N 1120 -200 1120 -150 {lab=VCAS}
N 1120 -250 1250 -250 {lab=VCAS}
T {50 uA into the
cascode replica} 1250 -450 0 0 0.25 0.25 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -200 0 0 {name=CCAS model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1120 -250 950 -250 {lab=VCAS}
N 950 -250 950 -230 {lab=VCAS}
N 950 -170 950 100 {lab=VSS}
T {0.8 pF, holds the cascode
gate at RF ground} 760 -110 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 830 -220 0 0 {name=MOFFCAS W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 850 -250 950 -250 {lab=VCAS}
N 850 -190 850 -160 {lab=VSS}
C {devices/lab_pin.sym} 850 -160 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 850 -220 890 -220 {lab=VSS}
C {devices/lab_pin.sym} 890 -220 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 810 -220 780 -220 {lab=ENB}
C {devices/lab_pin.sym} 780 -220 0 0 {name=l23 sig_type=std_logic lab=ENB}
T {VCAS to VSS while ENB
is high. 1/0.15 um,
for leakage} 600 -190 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 -120 0 0 {name=MCR W=1.76 L=0.15 nf=1 mult=1 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1080 -120 1080 -200 {lab=VCAS}
N 1080 -200 1120 -200 {lab=VCAS}
N 1120 -120 1170 -120 {lab=VSS}
C {devices/lab_pin.sym} 1170 -120 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 1120 -90 1120 -50 {lab=S}
T {cascode replica at M1C's
current density} 1240 -160 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -400 0 0 {name=MST W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1080 -300 1480 -300 {lab=VGP}
N 1480 -300 1480 -400 {lab=VGP}
N 1520 -430 1520 -500 {lab=VDD}
N 1520 -400 1570 -400 {lab=VDD}
C {devices/lab_pin.sym} 1570 -400 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 1520 -370 1520 -250 {lab=VGT}
N 1520 -250 1520 -200 {lab=VGT}
N 1520 -200 1520 -150 {lab=VGT}
N 1520 -250 1750 -250 {lab=VGT}
N 1750 -250 1950 -250 {lab=VGT}
T {50 uA into the
M_top replica} 1650 -450 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -120 0 0 {name=MTR W=3.0 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1480 -120 1480 -200 {lab=VGT}
N 1480 -200 1520 -200 {lab=VGT}
N 1520 -120 1630 -120 {lab=S}
N 1630 -120 1630 -50 {lab=S}
N 1520 -90 1520 -50 {lab=S}
T {M_top replica, width set
so OUT sits at M1's
drain level at tt} 1660 -100 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1730 -190 0 0 {name=MOFFGT W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1750 -220 1750 -250 {lab=VGT}
N 1750 -160 1750 -130 {lab=VSS}
C {devices/lab_pin.sym} 1750 -130 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 1750 -190 1790 -190 {lab=VSS}
C {devices/lab_pin.sym} 1790 -190 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 1710 -190 1680 -190 {lab=ENB}
C {devices/lab_pin.sym} 1680 -190 0 0 {name=l26 sig_type=std_logic lab=ENB}
T {VGT to VSS while ENB
is high, sized as MOFFCAS} 1600 -340 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RS W=1.41 L=15.5 model=res_high_po spiceprefix=X mult=1}
N 1120 -50 1300 -50 {lab=S}
N 1300 -50 1520 -50 {lab=S}
N 1520 -50 1630 -50 {lab=S}
C {devices/lab_wire.sym} 1220 -50 0 1 {name=l7 sig_type=std_logic lab=S}
N 1300 -50 1300 -30 {lab=S}
N 1300 30 1300 100 {lab=VSS}
N 1280 0 1250 0 {lab=VSS}
C {devices/lab_pin.sym} 1250 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {about 4 kohm, 100 uA puts the
replicas' sources at 0.35 V,
M1's drain level} 1400 10 0 0 0.25 0.25 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 -200 0 0 {name=CGT model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1950 -250 1950 -230 {lab=VGT}
N 1950 -250 2050 -250 {lab=VGT}
N 1950 -170 1950 100 {lab=VSS}
T {0.8 pF, filters the
replica's noise before Rb} 2060 -200 0 0 0.25 0.25 {}

N -100 350 1200 350 {lab=VDD}
C {devices/lab_pin.sym} -100 350 0 0 {name=l9 sig_type=std_logic lab=VDD}
N -100 750 1200 750 {lab=VSS}
C {devices/lab_pin.sym} -100 750 0 0 {name=l10 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 450 0 0 {name=MDP W=6 L=0.5 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 420 20 350 {lab=VDD}
N 20 450 70 450 {lab=VDD}
C {devices/lab_pin.sym} 70 450 0 1 {name=l11 sig_type=std_logic lab=VDD}
N -20 450 -60 450 {lab=NDP}
N -60 450 -60 550 {lab=NDP}
N -300 550 -60 550 {lab=NDP}
N -60 550 20 550 {lab=NDP}
N 20 480 20 550 {lab=NDP}
T {DP diode, one unit carries
the DP DAC's 100 uA} 130 400 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po.sym} 250 550 3 0 {name=RGD W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 20 550 220 550 {lab=NDP}
N 250 570 250 600 {lab=VSS}
C {devices/lab_pin.sym} 250 600 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {gate filter, about 190 kohm} 130 635 0 0 0.25 0.25 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 400 450 2 0 {name=CGD model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 280 550 400 550 {lab=VGPD}
N 400 480 400 550 {lab=VGPD}
N 400 420 400 350 {lab=VDD}
N 400 550 500 550 {lab=VGPD}
N 500 550 560 550 {lab=VGPD}
T {1.8 pF to VDD,
corner near 450 kHz} 430 390 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 480 620 2 1 {name=MOFFGD W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 500 590 500 550 {lab=VGPD}
N 500 650 500 680 {lab=VDD}
C {devices/lab_pin.sym} 500 680 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 500 620 540 620 {lab=VDD}
C {devices/lab_pin.sym} 540 620 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 460 620 430 620 {lab=EN}
C {devices/lab_pin.sym} 430 620 0 0 {name=l20 sig_type=std_logic lab=EN}
T {VGPD to VDD while EN
is low, sized as MOFFGP} 580 600 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 450 0 0 {name=MIP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1120 420 1120 350 {lab=VDD}
N 1120 450 1170 450 {lab=VDD}
C {devices/lab_pin.sym} 1170 450 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 1080 450 1040 450 {lab=MODE}
N 1040 450 1040 550 {lab=MODE}
N 900 550 1040 550 {lab=MODE}
N 1040 550 1040 600 {lab=MODE}
N 1040 600 1080 600 {lab=MODE}
N 1120 480 1120 550 {lab=MODEB}
N 1120 550 1300 550 {lab=MODEB}
T {MODEB is MODE and EN nanded, so the
switched cascodes go to VDD in power-
down too. pfets twice the nfets' width
in series puts the threshold near
mid-supply} 1330 400 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1240 450 0 0 {name=MIE W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1260 420 1260 350 {lab=VDD}
N 1260 480 1260 550 {lab=MODEB}
N 1260 450 1300 450 {lab=VDD}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 1220 450 1200 450 {lab=EN}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l30 sig_type=std_logic lab=EN}

C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=MIN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 550 1120 570 {lab=MODEB}
N 1120 600 1170 600 {lab=VSS}
C {devices/lab_pin.sym} 1170 600 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 1120 630 1120 660 {lab=NM}
C {devices/lab_wire.sym} 1120 645 0 1 {name=l31 sig_type=std_logic lab=NM}

C {sky130_fd_pr/nfet_01v8.sym} 1100 690 0 0 {name=MINE W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 720 1120 750 {lab=VSS}
N 1120 690 1170 690 {lab=VSS}
C {devices/lab_pin.sym} 1170 690 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 1080 690 1060 690 {lab=EN}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l33 sig_type=std_logic lab=EN}
T {two 2/0.15 um in series, so in high
mode about 0.4 kohm holds MODEB and
the switched cascode gates at VSS} 1250 640 0 0 0.25 0.25 {}

N 1200 350 2700 350 {lab=VDD}
N 1200 750 2700 750 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1700 450 0 0 {name=MENP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1720 420 1720 350 {lab=VDD}
N 1720 450 1770 450 {lab=VDD}
C {devices/lab_pin.sym} 1770 450 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 1680 450 1640 450 {lab=EN}
N 1640 450 1640 550 {lab=EN}
N 1500 550 1640 550 {lab=EN}
N 1640 550 1640 650 {lab=EN}
N 1640 650 1680 650 {lab=EN}
N 1720 480 1720 550 {lab=ENB}
N 1720 550 1900 550 {lab=ENB}
T {EN inverter, sized as MODE's.
It drives the 1 um and 10 um
power-down switches} 1850 420 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1700 650 0 0 {name=MENN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1720 550 1720 620 {lab=ENB}
N 1720 650 1770 650 {lab=VSS}
C {devices/lab_pin.sym} 1770 650 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 1720 680 1720 750 {lab=VSS}
T {EN inverter} 1850 630 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 2100 450 0 0 {name=MCPP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2120 420 2120 350 {lab=VDD}
N 2120 450 2170 450 {lab=VDD}
C {devices/lab_pin.sym} 2170 450 0 1 {name=l34 sig_type=std_logic lab=VDD}
N 2080 450 2040 450 {lab=EN}
N 2040 450 2040 650 {lab=EN}
N 2040 650 2080 650 {lab=EN}
N 2040 550 2000 550 {lab=EN}
C {devices/lab_pin.sym} 2000 550 0 0 {name=l35 sig_type=std_logic lab=EN}
N 2120 480 2120 620 {lab=VCP}
N 2120 550 2300 550 {lab=VCP}
T {M_par's cascode gates: VSS while
running, VDD in power-down, so every
stack on OX is off twice while M_bottom
holds OX at VSS} 2150 380 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 650 0 0 {name=MCPN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2120 680 2120 750 {lab=VSS}
N 2120 650 2170 650 {lab=VSS}
C {devices/lab_pin.sym} 2170 650 0 1 {name=l36 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 650 0 0 {name=CCP model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
N 2250 550 2250 620 {lab=VCP}
N 2250 680 2250 750 {lab=VSS}
T {0.45 pF, an RF ground for the
cascode gates against OX's swing
through their 50 fF of overlap} 2270 680 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 2600 450 0 0 {name=MKP1 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2620 420 2620 350 {lab=VDD}
N 2620 450 2670 450 {lab=VDD}
C {devices/lab_pin.sym} 2670 450 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 2580 450 2550 450 {lab=VSS}
C {devices/lab_pin.sym} 2550 450 0 0 {name=l38 sig_type=std_logic lab=VSS}
N 2620 480 2620 520 {lab=KP}
C {devices/lab_wire.sym} 2620 500 0 1 {name=l39 sig_type=std_logic lab=KP}
T {keeper pull-up, two 1/20 um in
series with their gates at VSS:
0.3 uA at ss_cold to 1.1 uA at
ff, 85 C, 1.98 V. 0.42 um widths
fail the ss models at L = 20 um} 2700 400 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 2600 550 0 0 {name=MKP2 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2620 550 2670 550 {lab=VDD}
C {devices/lab_pin.sym} 2670 550 0 1 {name=l40 sig_type=std_logic lab=VDD}
N 2580 550 2550 550 {lab=VSS}
C {devices/lab_pin.sym} 2550 550 0 0 {name=l41 sig_type=std_logic lab=VSS}
N 2620 580 2620 650 {lab=KEEP}
N 2620 620 2800 620 {lab=KEEP}

C {sky130_fd_pr/nfet_01v8.sym} 2600 680 0 0 {name=MKN W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2580 680 2560 680 {lab=KEEP}
N 2560 680 2560 620 {lab=KEEP}
N 2560 620 2620 620 {lab=KEEP}
N 2620 710 2620 750 {lab=VSS}
N 2620 680 2670 680 {lab=VSS}
C {devices/lab_pin.sym} 2670 680 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {keeper diode at M1's running Vgs.
1/8 um sets KEEP 0.03 to 0.13 V
below RFIN's running level, and
MPL's leakage lifts it by under
0.15 V at ff, 85 C, 1.98 V} 2700 660 0 0 0.25 0.25 {}
