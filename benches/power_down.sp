charter_lna supply current with EN low, after a normal start
.param mode=1 dm=16 dp=16
.param tfall=50u tedge=10n
.csparam vsupply={vdd}
.csparam tfall={tfall}
.csparam tedge={tedge}
.include $ROOT/netlist/charter_lna.spice
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/dut.spice

* SUPPLY RAMP
vdd vdd 0 pwl 0 0 1u {vdd}

* SOURCE AND STATIC LO
vs vs 0 dc 0
xsource vs rfin source50
vlo1 lo1 0 {vdd}
vlo2 lo2 0 0
vlo3 lo3 0 0
vlo4 lo4 0 0

* In power-down OUT is held by nothing but leakage and charges towards VDD for
* about a millisecond, which keeps the supply current several times above its
* settled value for the first hundred microseconds. The current is therefore
* read 1 to 2 ms after EN falls, and again over the last half of that window
* to show that it has settled. With gear integration, a 1 us step bound reads
* the same as a tenth of it.
.option method=gear

* The current is taken from a transient, never from an operating point,
* because a failed one silently becomes a transient and can leave the bias in
* its zero-current state. EN is high from the start and falls at tfall.
.control
let fall_end = tfall + tedge
alter @ven[pwl] = [ 0 $&vsupply $&tfall $&vsupply $&fall_end 0 ]
tran 20n 2.05m 0 1u uic
meas tran idd_on avg i(vdd) from=45u to=49u
meas tran idd_window avg i(vdd) from=1.05m to=2.05m
meas tran idd_late avg i(vdd) from=1.55m to=2.05m
let idd_on_ma = -1000*idd_on
let idd_off_ua = -1e6*idd_window
let idd_off_late_ua = -1e6*idd_late
echo "idd_on_ma = $&idd_on_ma"
echo "idd_off_ua = $&idd_off_ua"
echo "idd_off_late_ua = $&idd_off_late_ua"
* RFIN's level before EN falls and 2 ms after, which the keeper holds
meas tran rfin_on find v(rfin) at=49u
meas tran rfin_off find v(rfin) at=2.05m
let rfin_on_v = rfin_on
let rfin_off_v = rfin_off
let rfin_hold_mv = 1000*abs(rfin_off - rfin_on)
echo "rfin_on_v = $&rfin_on_v"
echo "rfin_off_v = $&rfin_off_v"
echo "rfin_hold_mv = $&rfin_hold_mv"
.endc
.end
