* Fixtures shared by the charter_lna benches

* BOARD SOURCE
* 50 ohm generator behind the application circuit's series capacitor, 1 nF
* unless a bench asks for the datasheet's largest.
* The generator's resistor is noiseless so that .noise gives the input-referred
* noise of the amplifier alone, referred to a 290 K source by the post script.
.subckt source50 VS RFIN cboard=1n
rsource VS board 50 noisy=0
cboard board RFIN {cboard}
.ends source50

* The same board capacitor alone, for benches whose port source holds the 50 ohm
.subckt board_cap VS RFIN cboard=1n
cboard VS RFIN {cboard}
.ends board_cap

* PAD
* The radio's pad ring: an ESD diode to each rail, drawn as stripes of 100 um
* perimeter (2 kV HBM) and 36 um2, and the pad's metal as a square MIM sized
* from the kit's 2 fF/um2. The pair reads about 0.1 pF at RFIN's 0.85 V at tt,
* so the default pad reads 0.4 pF. The ESD variants are used because the
* plain junction diodes stop a transient once they conduct.
* The metal's default is global so that signoff sim --at can sweep it
.param pad_metal_pf=0.3
.subckt pad RFIN VDD VSS metal_pf={pad_metal_pf}
.param side={sqrt(metal_pf*1e-12/2e-15)-0.15}
xesdup RFIN VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=36 perim=100
xesddown VSS RFIN sky130_fd_pr__diode_pw2nd_05v5_esd area=36 perim=100
xcpad RFIN VSS sky130_fd_pr__cap_mim_m3_1 W={side} L={side} MF=1
.ends pad

* MIXER
* Passive quadrature mixer input: 2 pF coupling MIM into four nfet_01v8
* switches, each into 500 ohm of res_high_po for the translated baseband.
.subckt mixer OUT VSS LO1 LO2 LO3 LO4
xcmix OUT MX sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1
xsw1 MX LO1 BB1 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xsw2 MX LO2 BB2 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xsw3 MX LO3 BB3 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xsw4 MX LO4 BB4 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xrb1 BB1 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.13
xrb2 BB2 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.13
xrb3 BB3 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.13
xrb4 BB4 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.13
.ends mixer
