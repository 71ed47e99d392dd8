charter_lna gain into the mixer, high mode
.param mode=1 dm=16 dp=16
.include $ROOT/netlist/charter_lna.spice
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
ac dec 40 1meg 10g
write ac.raw v(rfin) v(out)
.endc
.end
