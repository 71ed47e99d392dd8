v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -150 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -150 150 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} 1950 -400 0 0 {name=p3 lab=IOUT}
C {devices/ipin.sym} -700 -300 0 0 {name=p4 lab=EN}
T {START-UP} -150 -700 0 0 0.4 0.4 {}
T {CORE} 700 -700 0 0 0.4 0.4 {}
T {OUTPUT} 1700 -700 0 0 0.4 0.4 {}
T {POWER-DOWN} -700 -700 0 0 0.4 0.4 {}
N -150 -600 1820 -600 {lab=VDD}
N -150 150 1320 150 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MS1 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -530 20 -600 {lab=VDD}
N 20 -500 70 -500 {lab=VDD}
C {devices/lab_pin.sym} 70 -500 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -20 -500 -60 -500 {lab=VSS}
N 20 -470 20 -410 {lab=pull1}
C {devices/lab_wire.sym} 20 -440 0 1 {name=l2 sig_type=std_logic lab=pull1}
T {MS1 to MS3, 0.5/20 in series,
pull-up under 0.4 uA at ff_cold} 140 -520 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=MS2 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -380 70 -380 {lab=VDD}
C {devices/lab_pin.sym} 70 -380 0 1 {name=l3 sig_type=std_logic lab=VDD}
N -20 -380 -60 -380 {lab=VSS}
N 20 -350 20 -290 {lab=pull2}
C {devices/lab_wire.sym} 20 -320 0 1 {name=l4 sig_type=std_logic lab=pull2}
T {0.42/20 fails the ss model
check, so 0.5 wide} 140 -400 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MS3 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -260 70 -260 {lab=VDD}
C {devices/lab_pin.sym} 70 -260 0 1 {name=l5 sig_type=std_logic lab=VDD}
N -20 -260 -60 -260 {lab=VSS}
N 20 -230 20 -180 {lab=kick}
N 20 -180 20 -110 {lab=kick}
N 20 -180 380 -180 {lab=kick}
C {devices/lab_wire.sym} 200 -180 0 1 {name=l6 sig_type=std_logic lab=kick}
T {third pull-up unit} 140 -280 0 0 0.25 0.25 {}

N -60 -500 -60 -380 {lab=VSS}
N -60 -380 -60 -260 {lab=VSS}
N -60 -260 -60 -80 {lab=VSS}
N -60 -80 -60 150 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 40 -80 0 1 {name=MS4 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -80 -60 -80 {lab=VSS}
N 20 -50 20 150 {lab=VSS}
N 60 -80 860 -80 {lab=ngate}
T {4/4, sinks many times the
pull-up once ngate is up} 90 -50 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=MS5 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 -210 420 -420 {lab=pgate}
N 420 -180 470 -180 {lab=VSS}
C {devices/lab_pin.sym} 470 -180 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 420 -150 420 -30 {lab=kick_source}
C {devices/lab_wire.sym} 420 -120 0 1 {name=l35 sig_type=std_logic lab=kick_source}
T {1/2, pulls pgate down until the
loop runs. 1/1 draws a model
warning at ss} 540 -230 0 0 0.25 0.25 {}

N 420 -420 1280 -420 {lab=pgate}
C {devices/lab_wire.sym} 650 -420 0 1 {name=l8 sig_type=std_logic lab=pgate}
C {devices/lab_wire.sym} 650 -80 0 1 {name=l9 sig_type=std_logic lab=ngate}

C {sky130_fd_pr/pfet_01v8.sym} 920 -500 0 1 {name=MP1 W=10 L=4 nf=1 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 900 -530 900 -600 {lab=VDD}
N 900 -500 850 -500 {lab=VDD}
C {devices/lab_pin.sym} 850 -500 0 0 {name=l10 sig_type=std_logic lab=VDD}
N 900 -470 900 -380 {lab=casc}
N 900 -380 900 -370 {lab=casc}
N 900 -380 1260 -380 {lab=casc}
N 1260 -380 1260 -360 {lab=casc}
N 1260 -360 1280 -360 {lab=casc}
C {devices/lab_wire.sym} 1100 -380 0 1 {name=l11 sig_type=std_logic lab=casc}
T {8 x 10/4, matched to MP2} 960 -560 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po.sym} 900 -340 0 0 {name=R2 W=1.41 L=36 model=res_high_po spiceprefix=X mult=1}
N 880 -340 850 -340 {lab=VSS}
C {devices/lab_pin.sym} 850 -340 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 900 -310 900 -270 {lab=tap1}
C {devices/lab_wire.sym} 900 -290 0 1 {name=l13 sig_type=std_logic lab=tap1}
T {R2 to R4 are three R1 units,
3 IR above ngate for the
cascode gate} 1010 -350 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po.sym} 900 -240 0 0 {name=R3 W=1.41 L=36 model=res_high_po spiceprefix=X mult=1}
N 880 -240 850 -240 {lab=VSS}
C {devices/lab_pin.sym} 850 -240 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 900 -210 900 -170 {lab=tap2}
C {devices/lab_wire.sym} 900 -190 0 1 {name=l15 sig_type=std_logic lab=tap2}
T {R1 unit} 1010 -250 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po.sym} 900 -140 0 0 {name=R4 W=1.41 L=36 model=res_high_po spiceprefix=X mult=1}
N 880 -140 850 -140 {lab=VSS}
C {devices/lab_pin.sym} 850 -140 0 0 {name=l16 sig_type=std_logic lab=VSS}
N 900 -110 900 -80 {lab=ngate}
T {R1 unit} 1010 -150 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MN1 W=4 L=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 900 -80 900 -30 {lab=ngate}
N 860 0 860 -80 {lab=ngate}
N 860 -80 900 -80 {lab=ngate}
N 900 0 950 0 {lab=VSS}
C {devices/lab_pin.sym} 950 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 900 30 900 150 {lab=VSS}
T {2 x 4/4 diode, long for
matching and low flicker} 1010 -20 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=MP2 W=10 L=4 nf=1 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 -530 1320 -600 {lab=VDD}
N 1320 -500 1370 -500 {lab=VDD}
C {devices/lab_pin.sym} 1370 -500 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 940 -500 1280 -500 {lab=pgate}
N 1280 -500 1280 -420 {lab=pgate}
N 1280 -420 1320 -420 {lab=pgate}
N 1320 -470 1320 -420 {lab=pgate}
N 1320 -420 1320 -390 {lab=pgate}
T {8 x 10/4 diode. L = 4 has the
lowest gds/Id of the pfet lengths
from 2 to 20, width keeps Vsg
near 1.23 V at ss_cold} 1430 -540 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 -360 0 0 {name=MN3 W=4 L=4 nf=1 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 -360 1370 -360 {lab=VSS}
C {devices/lab_pin.sym} 1370 -360 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 1320 -330 1320 -170 {lab=mid}
C {devices/lab_wire.sym} 1320 -250 0 1 {name=l20 sig_type=std_logic lab=mid}
T {8 x 4/4 cascode of MN2,
wide for a low Vgs at ss_cold} 1430 -380 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 -140 0 0 {name=MN2 W=4 L=4 nf=1 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 900 -80 1260 -80 {lab=ngate}
N 1260 -80 1260 -140 {lab=ngate}
N 1260 -140 1280 -140 {lab=ngate}
N 1320 -140 1370 -140 {lab=VSS}
C {devices/lab_pin.sym} 1370 -140 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 1320 -110 1320 -30 {lab=degen}
C {devices/lab_wire.sym} 1320 -70 0 1 {name=l22 sig_type=std_logic lab=degen}
T {8 x 4/4, K = 4 against MN1} 1430 -160 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po.sym} 1320 0 0 0 {name=R1 W=1.41 L=36 model=res_high_po spiceprefix=X mult=1}
N 1300 0 1270 0 {lab=VSS}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 1320 30 1320 150 {lab=VSS}
T {1.41 wide for matching,
L = 36 sets 10 uA per
branch at tt} 1430 -20 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1800 -500 0 0 {name=MP3 W=10 L=4 nf=1 mult=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 -530 1820 -600 {lab=VDD}
N 1820 -500 1870 -500 {lab=VDD}
C {devices/lab_pin.sym} 1870 -500 0 1 {name=l24 sig_type=std_logic lab=VDD}
N 1320 -420 1780 -420 {lab=pgate}
N 1780 -420 1780 -500 {lab=pgate}
N 1820 -470 1820 -400 {lab=IOUT}
N 1820 -400 1950 -400 {lab=IOUT}
T {16 x 10/4, twice MP2
for 20 uA out} 1930 -540 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} -540 -380 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -700 -300 -560 -300 {lab=EN}
N -560 -380 -560 -300 {lab=EN}
N -560 -300 -560 -220 {lab=EN}
N -520 -410 -520 -600 {lab=VDD}
N -520 -600 -150 -600 {lab=VDD}
N -520 -380 -470 -380 {lab=VDD}
C {devices/lab_pin.sym} -470 -380 0 1 {name=l26 sig_type=std_logic lab=VDD}
N -520 -350 -520 -300 {lab=ENB}
N -520 -300 -520 -250 {lab=ENB}
N -520 -300 -400 -300 {lab=ENB}
C {devices/lab_pin.sym} -400 -300 0 1 {name=l27 sig_type=std_logic lab=ENB}
T {EN inverter, 1/0.15 pair at
minimum size, it drives only
MPD's gate} -440 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -540 -220 0 0 {name=MIN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -520 -220 -470 -220 {lab=VSS}
C {devices/lab_pin.sym} -470 -220 0 1 {name=l28 sig_type=std_logic lab=VSS}
N -520 -190 -520 150 {lab=VSS}
T {1/0.15, the inverter's
pull-down} -440 -250 0 0 0.2 0.2 {}
N -520 150 -150 150 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 520 -500 0 0 {name=MPU W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 460 -500 500 -500 {lab=EN}
C {devices/lab_pin.sym} 460 -500 0 0 {name=l29 sig_type=std_logic lab=EN}
N 540 -530 540 -600 {lab=VDD}
N 540 -500 590 -500 {lab=VDD}
C {devices/lab_pin.sym} 590 -500 0 1 {name=l30 sig_type=std_logic lab=VDD}
N 540 -470 540 -420 {lab=pgate}
T {1/0.15 pulls pgate to VDD
in power-down. Off while
running, leaks under 10 nA
at ff_hot} 610 -560 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MSE W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 340 0 380 0 {lab=EN}
C {devices/lab_pin.sym} 340 0 0 0 {name=l31 sig_type=std_logic lab=EN}
N 420 0 470 0 {lab=VSS}
C {devices/lab_pin.sym} 470 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 420 30 420 150 {lab=VSS}
T {1/0.15, far stronger than
MS5. Opens the kick discharge
in power-down, where kick
stays high} 50 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=MPD W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 0 660 0 {lab=ENB}
C {devices/lab_pin.sym} 620 0 0 0 {name=l33 sig_type=std_logic lab=ENB}
N 700 -30 700 -80 {lab=ngate}
N 700 0 750 0 {lab=VSS}
C {devices/lab_pin.sym} 750 0 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 700 30 700 150 {lab=VSS}
T {1/0.15, holds
ngate at VSS in
power-down} 480 40 0 0 0.2 0.2 {}
