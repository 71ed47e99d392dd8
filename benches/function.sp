charter_lna from power-up with the mixer's LO running
.param mode=1 dm=16 dp=16
.param tlo=1.190476n trf=4u
.include $ROOT/netlist/charter_lna.spice
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/dut.spice

* POWER-UP
* The supply ramps in 1 us with the codes applied, and the bias settles at a
* coarse time step while the tone and the LO rest. The slow ramp belongs to
* the startup bench alone.
vdd vdd 0 pwl 0 0 1u {vdd}

* TONE
* 1 mV at 868 MHz from 50 ohm through the board capacitor, from trf on
vs vs 0 dc 0 sin(0 1m 868meg {trf} 0 0)
xsource vs rfin source50

* LO
* Four 25% phases at 840 MHz from 50 ohm with 30 ps edges. A 35.714 ns window
* holds 30 LO periods and 31 tone periods.
vlo1 lo1s 0 pulse(0 {vdd} {trf} 30p 30p {tlo/4-30p} {tlo})
vlo2 lo2s 0 pulse(0 {vdd} {trf+tlo/4} 30p 30p {tlo/4-30p} {tlo})
vlo3 lo3s 0 pulse(0 {vdd} {trf+tlo/2} 30p 30p {tlo/4-30p} {tlo})
vlo4 lo4s 0 pulse(0 {vdd} {trf+3*tlo/4} 30p 30p {tlo/4-30p} {tlo})
rlo1 lo1s lo1 50
rlo2 lo2s lo2 50
rlo3 lo3s lo3 50
rlo4 lo4s lo4 50
.control
tran 5p 4.1u 3.99u 1n uic
write function.raw v(rfin) v(out)
.endc
.end
