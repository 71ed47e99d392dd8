v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 7 0 -60 0 -40 {}
L 7 0 40 0 60 {}
L 7 60 0 80 0 {}
L 7 -80 0 -60 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=IOUT dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
T {VDD} 5 -37.5 0 0 0.2 0.2 {}
T {VSS} 5 22.5 0 0 0.2 0.2 {}
T {IOUT} 55 -5 0 1 0.2 0.2 {}
T {EN} -55 -5 0 0 0.2 0.2 {}
T {@symname} -30 10 0 0 0.25 0.25 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
