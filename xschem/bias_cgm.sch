v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -380 -640 0 0 {name=p3 lab=IOUT}
T {CORE} -100 -620 0 0 0.4 0.4 {}
T {START-UP} 2000 -620 0 0 0.4 0.4 {}
T {WIRE LOADS} 2000 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MP2 W=10 L=4 nf=1 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {8 x 10/4 diode. L = 4 has the lowest gds/Id of the pfet lengths from 2 to 20, width keeps Vsg near 1.23 V at ss_cold} 110 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MP1 W=10 L=4 nf=1 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l6 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l7 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {8 x 10/4, matched to MP2} 810 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=MP3 W=10 L=4 nf=1 mult=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l10 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l11 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {16 x 10/4, twice MP2 for 20 uA out} 1510 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MN3 W=4 L=4 nf=1 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l13 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l14 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l15 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {8 x 4/4 cascode of MN2, wide for a low Vgs at ss_cold} 110 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -250 0 0 {name=R2 W=1.41 L=36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -280 0 1 {name=l17 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 700 -220 0 1 {name=l18 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {R2 to R4 are three R1 units, 3 IR above ngate for the cascode gate} 810 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -250 0 0 {name=R3 W=1.41 L=36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -280 0 1 {name=l20 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 1300 -220 0 1 {name=l21 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {R1 unit} 1410 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -250 0 0 {name=R4 W=1.41 L=36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -280 0 1 {name=l23 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 1600 -220 0 1 {name=l24 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {R1 unit} 1710 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN2 W=4 L=4 nf=1 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l26 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l27 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l28 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 20 0 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {8 x 4/4, K = 4 against MN1} 110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN1 W=4 L=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l30 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 680 0 0 0 {name=l31 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 720 30 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {2 x 4/4 diode, long for matching and low flicker} 810 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=R1 W=1.41 L=36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 0 1 {name=l34 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 0 280 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 250 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {1.41 wide for matching, L = 36 sets 10 uA per branch at tt} 110 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -500 0 0 {name=MS1 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=l39 sig_type=std_logic lab=pull1}
C {devices/lab_pin.sym} 2120 -500 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {MS1 to MS3: 0.5/20 in series, pull-up under 0.4 uA at ff_cold} 2210 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -350 0 0 {name=MS2 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -380 0 1 {name=l41 sig_type=std_logic lab=pull1}
C {devices/lab_pin.sym} 2080 -350 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -320 0 1 {name=l43 sig_type=std_logic lab=pull2}
C {devices/lab_pin.sym} 2120 -350 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {0.42/20 fails the ss model check, so 0.5 wide} 2210 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MS3 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l45 sig_type=std_logic lab=pull2}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l47 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {third pull-up unit} 2210 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -50 0 0 {name=MS4 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -80 0 1 {name=l49 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2080 -50 0 0 {name=l50 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2120 -20 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {4/4, sinks many times the pull-up once ngate is up} 2210 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MS5 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l53 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l54 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {1/2, pulls pgate down until the loop runs. 1/1 draws a model warning at ss} 2210 80 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 350 0 0 {name=CwPGATE m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2100 320 0 1 {name=l57 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2100 380 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {spans the 32 pfet units of the mirror} 2170 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 350 0 0 {name=CwNGATE m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 320 0 1 {name=l59 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2400 380 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {gates of MN1, MN2 and MS4} 2470 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 350 0 0 {name=CwCASC m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2700 320 0 1 {name=l61 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 2700 380 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {MP1 to MN3 and R2} 2770 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 350 0 0 {name=CwIOUT m=1 value=30f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3000 320 0 1 {name=l63 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 3000 380 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {route to the idac5 reference} 3070 340 0 0 0.2 0.2 {}
