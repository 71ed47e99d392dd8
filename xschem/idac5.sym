v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -140 -60 -120 -60 {}
L 4 120 0 140 0 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=IREF dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=IOUT dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=D4 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=D3 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=D2 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=D1 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=D0 dir=in}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 125 -125 0 0 0.2 0.2 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
T {IREF} -115 -70 0 0 0.2 0.2 {}
T {IOUT} 115 -10 0 1 0.2 0.2 {}
T {D4} -115 -30 0 0 0.2 0.2 {}
T {D3} -115 -10 0 0 0.2 0.2 {}
T {D2} -115 10 0 0 0.2 0.2 {}
T {D1} -115 30 0 0 0.2 0.2 {}
T {D0} -115 50 0 0 0.2 0.2 {}
