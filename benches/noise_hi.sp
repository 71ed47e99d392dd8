charter_lna noise figure, high mode
.param mode=1 dm=16 dp=16
.include $ROOT/netlist/charter_lna.spice
* bias_cgm for the core's own configuration, where it is not a listed cell
.include $ROOT/build/xschem/bias_cgm.spice
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/dut.spice
vdd vdd 0 {vdd}
vs vs 0 dc 0 ac 1
xsource vs rfin source50
vlo1 lo1 0 {vdd}
vlo2 lo2 0 0
vlo3 lo3 0 0
vlo4 lo4 0 0
.control
noise v(out) vs dec 100 100meg 3g
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
