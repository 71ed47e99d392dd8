v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -20 -1100 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -20 -1070 0 1 {name=p2 lab=VSS}
T {TRIM DACS} -20 -960 0 0 0.4 0.4 {}
T {MIRRORS} 620 -210 0 0 0.4 0.4 {}
T {AMPLIFIER} 1320 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -20 -1000 0 0 {name=p3 lab=RFIN}
N -20 -1000 1260 -1000 {lab=RFIN}
N 1260 -1000 1260 -10 {lab=RFIN}
N 1260 -10 1300 -10 {lab=RFIN}
C {idac5.sym} 200 -650 0 0 {name=xdp}
N 200 -770 200 -800 {lab=VDD}
C {devices/lab_pin.sym} 200 -800 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 200 -530 200 -500 {lab=VSS}
C {devices/lab_pin.sym} 200 -500 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -20 -670 0 0 {name=p11 lab=DP4}
C {devices/ipin.sym} -20 -650 0 0 {name=p12 lab=DP3}
C {devices/ipin.sym} -20 -630 0 0 {name=p13 lab=DP2}
C {devices/ipin.sym} -20 -610 0 0 {name=p14 lab=DP1}
C {devices/ipin.sym} -20 -590 0 0 {name=p15 lab=DP0}
N -20 -670 60 -670 {lab=DP4}
N -20 -650 60 -650 {lab=DP3}
N -20 -630 60 -630 {lab=DP2}
N -20 -610 60 -610 {lab=DP1}
N -20 -590 60 -590 {lab=DP0}
C {idac5.sym} 200 -250 0 0 {name=xdm}
N 200 -370 200 -400 {lab=VDD}
C {devices/lab_pin.sym} 200 -400 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 200 -130 200 -100 {lab=VSS}
C {devices/lab_pin.sym} 200 -100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -20 -310 0 1 {name=p16 lab=IREF}
N -20 -310 60 -310 {lab=IREF}
C {devices/ipin.sym} -20 -270 0 0 {name=p6 lab=DM4}
C {devices/ipin.sym} -20 -250 0 0 {name=p7 lab=DM3}
C {devices/ipin.sym} -20 -230 0 0 {name=p8 lab=DM2}
C {devices/ipin.sym} -20 -210 0 0 {name=p9 lab=DM1}
C {devices/ipin.sym} -20 -190 0 0 {name=p10 lab=DM0}
N -20 -270 60 -270 {lab=DM4}
N -20 -250 60 -250 {lab=DM3}
N -20 -230 60 -230 {lab=DM2}
N -20 -210 60 -210 {lab=DM1}
N -20 -190 60 -190 {lab=DM0}
C {core_mirrors.sym} 700 0 0 0 {name=xmir}
C {devices/lab_pin.sym} 800 -90 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 540 -90 0 0 {name=p5 lab=MODE}
N 540 -90 600 -90 {lab=MODE}
C {devices/ipin.sym} 540 -70 0 0 {name=p17 lab=EN}
N 540 -70 600 -70 {lab=EN}
N 340 -250 900 -250 {lab=NDM}
N 900 -250 900 -50 {lab=NDM}
N 900 -50 800 -50 {lab=NDM}
T {DM sets M1's current
through the x17 load mirror} 380 -300 0 0 0.25 0.25 {}
N 340 -650 920 -650 {lab=NDP}
N 920 -650 920 -30 {lab=NDP}
N 920 -30 800 -30 {lab=NDP}
T {DP trims the M_par share, fed from DM
so that the ratio holds at every DM code} 380 -700 0 0 0.25 0.25 {}
N 800 -10 940 -10 {lab=IREFDP}
N 940 -10 940 -850 {lab=IREFDP}
N 940 -850 20 -850 {lab=IREFDP}
N 20 -850 20 -710 {lab=IREFDP}
N 20 -710 60 -710 {lab=IREFDP}
C {devices/lab_wire.sym} 520 -850 0 0 {name=l7 sig_type=std_logic lab=IREFDP}
C {devices/lab_wire.sym} 640 -650 0 0 {name=l11 sig_type=std_logic lab=NDP}
C {devices/lab_wire.sym} 640 -250 0 0 {name=l12 sig_type=std_logic lab=NDM}
N 800 10 1300 10 {lab=VCAS}
N 800 30 1300 30 {lab=VGT}
N 800 50 1300 50 {lab=VGP}
N 800 70 1300 70 {lab=VGPD}
N 800 90 840 90 {lab=MODEB}
N 840 90 840 110 {lab=MODEB}
N 840 110 1300 110 {lab=MODEB}
C {devices/lab_wire.sym} 1100 10 0 0 {name=l13 sig_type=std_logic lab=VCAS}
C {devices/lab_wire.sym} 1100 30 0 0 {name=l14 sig_type=std_logic lab=VGT}
C {devices/lab_wire.sym} 1100 50 0 0 {name=l15 sig_type=std_logic lab=VGP}
C {devices/lab_wire.sym} 1100 70 0 0 {name=l16 sig_type=std_logic lab=VGPD}
C {devices/lab_wire.sym} 1100 110 0 0 {name=l17 sig_type=std_logic lab=MODEB}
N 800 110 820 110 {lab=ENB}
N 820 110 820 130 {lab=ENB}
N 820 130 1300 130 {lab=ENB}
C {devices/lab_wire.sym} 1100 130 0 0 {name=l18 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 600 -50 0 0 {name=l19 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l20 sig_type=std_logic lab=KEEP}
C {devices/lab_pin.sym} 1500 50 0 1 {name=l21 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1500 70 0 1 {name=l22 sig_type=std_logic lab=KEEP}
T {DAC diodes, RC gate filters,
cascode and M_top replicas,
power-down switches} 620 180 0 0 0.25 0.25 {}
C {lna_amp.sym} 1400 50 0 0 {name=xamp}
N 1260 90 1300 90 {lab=MODE}
C {devices/lab_pin.sym} 1260 90 0 0 {name=l8 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1500 -10 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 10 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/opin.sym} 1600 30 0 0 {name=p4 lab=OUT}
N 1500 30 1600 30 {lab=OUT}
T {noise-cancelling amplifier, M1 with Rf,
M_bottom, M_top, M_par and the MODE switches} 1320 220 0 0 0.25 0.25 {}
