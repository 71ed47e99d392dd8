v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 150 {}
L 4 80 150 -80 150 {}
L 4 -80 150 -80 -130 {}
B 5 97.5 -112.5 102.5 -107.5 {name=VDD dir=inout}
L 4 80 -110 100 -110 {}
T {VDD} 75 -116 0 1 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=VSS dir=inout}
L 4 80 -90 100 -90 {}
T {VSS} 75 -96 0 1 0.15 0.15 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=RFIN dir=in}
L 4 -100 -110 -80 -110 {}
T {RFIN} -75 -116 0 0 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=OUT dir=out}
L 4 80 -70 100 -70 {}
T {OUT} 75 -76 0 1 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=EN dir=in}
L 4 -100 -90 -80 -90 {}
T {EN} -75 -96 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=MODE dir=in}
L 4 -100 -70 -80 -70 {}
T {MODE} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=DM4 dir=in}
L 4 -100 -50 -80 -50 {}
T {DM4} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=DM3 dir=in}
L 4 -100 -30 -80 -30 {}
T {DM3} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=DM2 dir=in}
L 4 -100 -10 -80 -10 {}
T {DM2} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=DM1 dir=in}
L 4 -100 10 -80 10 {}
T {DM1} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=DM0 dir=in}
L 4 -100 30 -80 30 {}
T {DM0} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=DP4 dir=in}
L 4 -100 50 -80 50 {}
T {DP4} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=DP3 dir=in}
L 4 -100 70 -80 70 {}
T {DP3} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=DP2 dir=in}
L 4 -100 90 -80 90 {}
T {DP2} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=DP1 dir=in}
L 4 -100 110 -80 110 {}
T {DP1} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=DP0 dir=in}
L 4 -100 130 -80 130 {}
T {DP0} -75 124 0 0 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=IREF dir=inout}
L 4 80 -50 100 -50 {}
T {IREF} 75 -56 0 1 0.15 0.15 {}
T {@symname} -40 -160 0 0 0.2 0.2 {}
T {@name} -40 155 0 0 0.2 0.2 {}
