v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -360 0 0 {name=p3 lab=NDM}
C {devices/iopin.sym} -300 -340 0 0 {name=p4 lab=NDP}
C {devices/opin.sym} -300 -320 0 0 {name=p5 lab=IREFDP}
C {devices/opin.sym} -300 -300 0 0 {name=p6 lab=VCAS}
C {devices/opin.sym} -300 -280 0 0 {name=p7 lab=VGT}
C {devices/opin.sym} -300 -260 0 0 {name=p8 lab=VGP}
C {devices/opin.sym} -300 -240 0 0 {name=p9 lab=VGPD}
C {devices/ipin.sym} -300 -220 0 0 {name=p10 lab=MODE}
C {devices/opin.sym} -300 -200 0 0 {name=p11 lab=MODEB}
T {Written by gen_amplifier.py: edit the script and run it again rather than this file} -300 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MDM W=6 L=0.5 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=NDM}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=NDM}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {DM diode: one 6 um unit carries the DM DAC's 100 uA} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=RGP W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=NDM}
C {devices/lab_pin.sym} 520 30 0 1 {name=l6 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 500 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {gate filter, about 190 kohm} 580 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CGP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l8 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {1.8 pF to VDD: corner near 450 kHz, so the x17 to x42 mirrors add no RF noise} 1100 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=MDP W=6 L=0.5 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l11 sig_type=std_logic lab=NDP}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l12 sig_type=std_logic lab=NDP}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {DP diode: one unit carries the DP DAC's 100 uA} 1620 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=RGD W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 230 0 1 {name=l14 sig_type=std_logic lab=NDP}
C {devices/lab_pin.sym} 0 290 0 1 {name=l15 sig_type=std_logic lab=VGPD}
C {devices/lab_pin.sym} -20 260 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {gate filter, about 190 kohm} 60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 260 0 0 {name=CGD model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 230 0 1 {name=l17 sig_type=std_logic lab=VGPD}
C {devices/lab_pin.sym} 520 290 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {1.8 pF to VDD, corner near 450 kHz} 580 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 260 0 0 {name=MRD W=1.2 L=0.5 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l20 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l21 sig_type=std_logic lab=IREFDP}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {DP reference: one fifth of the DM current, so DP scales with DM} 1100 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 260 0 0 {name=MSC W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l24 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l25 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1580 260 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {50 uA into the cascode replica} 1620 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MST W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 520 0 0 {name=l28 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 20 550 0 1 {name=l29 sig_type=std_logic lab=VGT}
C {devices/lab_pin.sym} 20 520 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {50 uA into the M_top replica} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MCR W=1.76 L=0.15 nf=1 mult=1 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 1 {name=l31 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 500 520 0 0 {name=l32 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 540 550 0 1 {name=l33 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 540 520 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {cascode replica at M1C's current density} 580 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 520 0 0 {name=MTR W=3.0 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l35 sig_type=std_logic lab=VGT}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l36 sig_type=std_logic lab=VGT}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l37 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l38 sig_type=std_logic lab=S}
T {M_top replica: width set so OUT sits at M1's drain level at tt} 1100 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 520 0 0 {name=RS W=1.41 L=15.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 490 0 1 {name=l39 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1560 550 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {about 4 kohm: 100 uA puts the replicas' sources at 0.35 V, M1's drain level} 1620 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=CCAS model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 750 0 1 {name=l42 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 0 810 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {0.8 pF, holds the cascode gate at RF ground} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 780 0 0 {name=CGT model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 750 0 1 {name=l44 sig_type=std_logic lab=VGT}
C {devices/lab_pin.sym} 520 810 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {0.8 pF, filters the replica's noise before Rb} 580 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 780 0 0 {name=MIP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l47 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l48 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {mode inverter} 1100 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 780 0 0 {name=MIN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 750 0 1 {name=l50 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l51 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1580 810 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 780 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {mode inverter} 1620 740 0 0 0.2 0.2 {}
