v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -110 {}
B 5 97.5 -92.5 102.5 -87.5 {name=VDD dir=inout}
L 4 80 -90 100 -90 {}
T {VDD} 75 -96 0 1 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=VSS dir=inout}
L 4 80 -70 100 -70 {}
T {VSS} 75 -76 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=NDM dir=inout}
L 4 80 -50 100 -50 {}
T {NDM} 75 -56 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=NDP dir=inout}
L 4 80 -30 100 -30 {}
T {NDP} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=IREFDP dir=out}
L 4 80 -10 100 -10 {}
T {IREFDP} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=VCAS dir=out}
L 4 80 10 100 10 {}
T {VCAS} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=VGT dir=out}
L 4 80 30 100 30 {}
T {VGT} 75 24 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=VGP dir=out}
L 4 80 50 100 50 {}
T {VGP} 75 44 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=VGPD dir=out}
L 4 80 70 100 70 {}
T {VGPD} 75 64 0 1 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=MODE dir=in}
L 4 -100 -90 -80 -90 {}
T {MODE} -75 -96 0 0 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=MODEB dir=out}
L 4 80 90 100 90 {}
T {MODEB} 75 84 0 1 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=EN dir=in}
L 4 -100 -70 -80 -70 {}
T {EN} -75 -76 0 0 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=ENB dir=out}
L 4 80 110 100 110 {}
T {ENB} 75 104 0 1 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VCP dir=out}
L 4 -100 -50 -80 -50 {}
T {VCP} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=KEEP dir=out}
L 4 -100 -30 -80 -30 {}
T {KEEP} -75 -36 0 0 0.15 0.15 {}
T {@symname} -40 -140 0 0 0.2 0.2 {}
T {@name} -40 135 0 0 0.2 0.2 {}
