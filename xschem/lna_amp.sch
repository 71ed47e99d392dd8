v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=RFIN}
C {devices/opin.sym} -300 -340 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -300 -320 0 0 {name=p5 lab=VCAS}
C {devices/ipin.sym} -300 -300 0 0 {name=p6 lab=VGT}
C {devices/ipin.sym} -300 -280 0 0 {name=p7 lab=VGP}
C {devices/ipin.sym} -300 -260 0 0 {name=p8 lab=VGPD}
C {devices/ipin.sym} -300 -240 0 0 {name=p9 lab=MODE}
C {devices/ipin.sym} -300 -220 0 0 {name=p10 lab=MODEB}
T {Written by gen_amplifier.py: edit the script and run it again rather than this file} -300 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=139.2 L=0.18 nf=20 mult=1 ad=20.184 as=22.2024 pd=145.0 ps=159.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {M1: gm1 20 mS at 1.75 mA (gm/Id 12), so Rin is near 1/gm1 = 50 ohm. L 0.18 with M_bottom, see MBA} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M1C W=60 L=0.15 nf=10 mult=1 ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {cascode: holds M1 drain at the replica level, so M1 and M_bottom see one Vds} 580 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MPL W=102 L=0.5 nf=17 mult=1 ad=15.66 as=15.66 pd=113.22 ps=113.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {M1 load: 17 units of the DM diode; its noise enters at B and cancels with M1's} 1100 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 0 0 0 {name=RF W=1.41 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l13 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l14 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {Rf about 715 ohm with its heads: 2Rf/Rs near 29 unloaded, cancelling ratio 1 + Rf/Rs = 15} 1620 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MBA W=285.6 L=0.18 nf=40 mult=1 ad=41.412 as=43.4826 pd=297.2 ps=312.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l16 sig_type=std_logic lab=OX}
C {devices/lab_pin.sym} -20 260 0 0 {name=l17 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 20 290 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {M_bottom, fixed half: 2.05 x M1 at M1's Vgs and Vds. L 0.18 rather than 0.15 halves its gds at OX, which held the gain near 14 dB at ff, 1.62 V, 85 C} 60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MBB W=285.6 L=0.18 nf=40 mult=1 ad=41.412 as=43.4826 pd=297.2 ps=312.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l20 sig_type=std_logic lab=DBB}
C {devices/lab_pin.sym} 500 260 0 0 {name=l21 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 540 290 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 260 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {M_bottom, switched half: off in low mode} 580 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=SWB W=200 L=0.15 nf=20 mult=1 ad=29.0 as=31.9 pd=205.8 ps=226.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l24 sig_type=std_logic lab=OX}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l25 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l26 sig_type=std_logic lab=DBB}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {mode switch in the drain: 4 ohm, 15 mV at 3.8 mA} 1100 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 260 0 0 {name=MTA W=12 L=0.15 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l29 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l30 sig_type=std_logic lab=OX}
C {devices/lab_pin.sym} 1580 260 0 1 {name=l31 sig_type=std_logic lab=OX}
T {M_top, fixed half: lvt with body on source (deep n-well), sized for the cancelling ratio} 1620 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=MTB W=12 L=0.15 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l32 sig_type=std_logic lab=DTB}
C {devices/lab_pin.sym} -20 520 0 0 {name=l33 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 550 0 1 {name=l34 sig_type=std_logic lab=OX}
C {devices/lab_pin.sym} 20 520 0 1 {name=l35 sig_type=std_logic lab=OX}
T {M_top, switched half} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 520 0 0 {name=SWT W=20 L=0.15 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 520 0 0 {name=l37 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 540 550 0 1 {name=l38 sig_type=std_logic lab=DTB}
C {devices/lab_pin.sym} 540 520 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {mode switch in M_top drain: its drop only moves a saturated drain} 580 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 520 0 0 {name=MPA W=120 L=0.5 nf=20 mult=1 ad=17.4 as=19.14 pd=125.8 ps=138.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l41 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l42 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {M_par, fixed part and half: 20 units of the DM diode, 2.0 mA} 1100 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 520 0 0 {name=MPCA W=120 L=0.35 nf=8 mult=1 ad=17.4 as=21.75 pd=122.32 ps=152.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 490 0 1 {name=l44 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l46 sig_type=std_logic lab=OX}
C {devices/lab_pin.sym} 1580 520 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {M_par cascode, gate at VSS: holds M_par's drain near node B's level, so M_par and the M1 load keep one ratio over corners} 1620 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MPB W=120 L=0.5 nf=20 mult=1 ad=17.4 as=19.14 pd=125.8 ps=138.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 780 0 0 {name=l49 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 20 810 0 1 {name=l50 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 780 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {M_par, fixed part, switched half} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 780 0 0 {name=MPCB W=120 L=0.35 nf=8 mult=1 ad=17.4 as=21.75 pd=122.32 ps=152.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 750 0 1 {name=l52 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 500 780 0 0 {name=l53 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 540 810 0 1 {name=l54 sig_type=std_logic lab=OX}
C {devices/lab_pin.sym} 540 780 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {cascode and mode switch in one: gate at VSS in high mode, at VDD in low mode} 580 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 780 0 0 {name=MDA W=60 L=0.5 nf=10 mult=1 ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l57 sig_type=std_logic lab=VGPD}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l58 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {M_par, DP part, fixed half: 10 units of the DP diode, so one DP step moves I_top 3 to 4% and DP spans about +50% and -40%} 1100 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 780 0 0 {name=MDCA W=75 L=0.35 nf=5 mult=1 ad=13.05 as=13.05 pd=91.74 ps=91.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 750 0 1 {name=l60 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 810 0 1 {name=l62 sig_type=std_logic lab=OX}
C {devices/lab_pin.sym} 1580 780 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {DP part cascode, gate at VSS} 1620 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MDB W=60 L=0.5 nf=10 mult=1 ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l65 sig_type=std_logic lab=VGPD}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l66 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {M_par, DP part, switched half} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1040 0 0 {name=MDCB W=75 L=0.35 nf=5 mult=1 ad=13.05 as=13.05 pd=91.74 ps=91.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l68 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l69 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l70 sig_type=std_logic lab=OX}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {DP part cascode and mode switch} 580 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1040 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1010 0 1 {name=l72 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1040 1070 0 1 {name=l73 sig_type=std_logic lab=G}
T {Cb 1.8 pF: with Rb, high-pass corner near 4 MHz} 1100 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 1040 0 0 {name=RB W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1010 0 1 {name=l74 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1560 1070 0 1 {name=l75 sig_type=std_logic lab=VGT}
C {devices/lab_pin.sym} 1540 1040 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {Rb about 21 kohm from the M_top gate-bias replica} 1620 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=RO W=5.73 L=1.6 model=res_high_po spiceprefix=X mult=8}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l77 sig_type=std_logic lab=OX}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l78 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {20 ohm in series with the output: damps OUT's capacitance above the band, so Rollett K stays above 1 to 10 GHz} 60 1260 0 0 0.2 0.2 {}
