v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -80 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VDD dir=inout}
L 4 80 -60 100 -60 {}
T {VDD} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VSS dir=inout}
L 4 80 -40 100 -40 {}
T {VSS} 75 -46 0 1 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=RFIN dir=in}
L 4 -100 -60 -80 -60 {}
T {RFIN} -75 -66 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=out}
L 4 80 -20 100 -20 {}
T {OUT} 75 -26 0 1 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VCAS dir=in}
L 4 -100 -40 -80 -40 {}
T {VCAS} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VGT dir=in}
L 4 -100 -20 -80 -20 {}
T {VGT} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VGP dir=in}
L 4 -100 0 -80 0 {}
T {VGP} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VGPD dir=in}
L 4 -100 20 -80 20 {}
T {VGPD} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=MODE dir=in}
L 4 -100 40 -80 40 {}
T {MODE} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=MODEB dir=in}
L 4 -100 60 -80 60 {}
T {MODEB} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ENB dir=in}
L 4 -100 80 -80 80 {}
T {ENB} -75 74 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=VCP dir=in}
L 4 80 0 100 0 {}
T {VCP} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=KEEP dir=in}
L 4 80 20 100 20 {}
T {KEEP} 75 14 0 1 0.15 0.15 {}
T {@symname} -40 -110 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
