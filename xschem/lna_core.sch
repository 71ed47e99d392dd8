v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -360 0 0 {name=p3 lab=RFIN}
C {devices/opin.sym} -500 -340 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -500 -320 0 0 {name=p5 lab=MODE}
C {devices/ipin.sym} -500 -300 0 0 {name=p6 lab=DM4}
C {devices/ipin.sym} -500 -280 0 0 {name=p7 lab=DM3}
C {devices/ipin.sym} -500 -260 0 0 {name=p8 lab=DM2}
C {devices/ipin.sym} -500 -240 0 0 {name=p9 lab=DM1}
C {devices/ipin.sym} -500 -220 0 0 {name=p10 lab=DM0}
C {devices/ipin.sym} -500 -200 0 0 {name=p11 lab=DP4}
C {devices/ipin.sym} -500 -180 0 0 {name=p12 lab=DP3}
C {devices/ipin.sym} -500 -160 0 0 {name=p13 lab=DP2}
C {devices/ipin.sym} -500 -140 0 0 {name=p14 lab=DP1}
C {devices/ipin.sym} -500 -120 0 0 {name=p15 lab=DP0}
C {devices/iopin.sym} -500 -100 0 0 {name=p16 lab=IREF}
C {idac5.sym} 0 0 0 0 {name=xdm}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 120 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 -60 0 0 {name=l3 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 140 0 0 1 {name=l4 sig_type=std_logic lab=NDM}
C {devices/lab_pin.sym} -140 -20 0 0 {name=l5 sig_type=std_logic lab=DM4}
C {devices/lab_pin.sym} -140 0 0 0 {name=l6 sig_type=std_logic lab=DM3}
C {devices/lab_pin.sym} -140 20 0 0 {name=l7 sig_type=std_logic lab=DM2}
C {devices/lab_pin.sym} -140 40 0 0 {name=l8 sig_type=std_logic lab=DM1}
C {devices/lab_pin.sym} -140 60 0 0 {name=l9 sig_type=std_logic lab=DM0}
T {DM: sets M1's current through the x17 load mirror} -80 -160 0 0 0.2 0.2 {}
C {idac5.sym} 0 400 0 0 {name=xdp}
C {devices/lab_pin.sym} 0 280 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 520 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 340 0 0 {name=l12 sig_type=std_logic lab=IREFDP}
C {devices/lab_pin.sym} 140 400 0 1 {name=l13 sig_type=std_logic lab=NDP}
C {devices/lab_pin.sym} -140 380 0 0 {name=l14 sig_type=std_logic lab=DP4}
C {devices/lab_pin.sym} -140 400 0 0 {name=l15 sig_type=std_logic lab=DP3}
C {devices/lab_pin.sym} -140 420 0 0 {name=l16 sig_type=std_logic lab=DP2}
C {devices/lab_pin.sym} -140 440 0 0 {name=l17 sig_type=std_logic lab=DP1}
C {devices/lab_pin.sym} -140 460 0 0 {name=l18 sig_type=std_logic lab=DP0}
T {DP: trims the M_par share, fed from DM so the ratio holds at every DM code} -80 240 0 0 0.2 0.2 {}
C {core_mirrors.sym} 500 200 0 0 {name=xmir}
C {devices/lab_pin.sym} 600 110 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 130 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 150 0 1 {name=l21 sig_type=std_logic lab=NDM}
C {devices/lab_pin.sym} 600 170 0 1 {name=l22 sig_type=std_logic lab=NDP}
C {devices/lab_pin.sym} 600 190 0 1 {name=l23 sig_type=std_logic lab=IREFDP}
C {devices/lab_pin.sym} 600 210 0 1 {name=l24 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 600 230 0 1 {name=l25 sig_type=std_logic lab=VGT}
C {devices/lab_pin.sym} 600 250 0 1 {name=l26 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 600 270 0 1 {name=l27 sig_type=std_logic lab=VGPD}
C {devices/lab_pin.sym} 400 110 0 0 {name=l28 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 600 290 0 1 {name=l29 sig_type=std_logic lab=MODEB}
T {diodes, gate filters and replicas} 420 40 0 0 0.2 0.2 {}
C {lna_amp.sym} 1000 200 0 0 {name=xamp}
C {devices/lab_pin.sym} 1100 140 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 160 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 140 0 0 {name=l32 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 1100 180 0 1 {name=l33 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 900 160 0 0 {name=l34 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 900 180 0 0 {name=l35 sig_type=std_logic lab=VGT}
C {devices/lab_pin.sym} 900 200 0 0 {name=l36 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 900 220 0 0 {name=l37 sig_type=std_logic lab=VGPD}
C {devices/lab_pin.sym} 900 240 0 0 {name=l38 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 900 260 0 0 {name=l39 sig_type=std_logic lab=MODEB}
T {noise-cancelling amplifier} 920 40 0 0 0.2 0.2 {}
T {Written by gen_lna_core.py: edit the script and run it again rather than this file} -500 -500 0 0 0.2 0.2 {}
