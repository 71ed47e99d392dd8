charter_lna settling after power-up, each MODE edge and each EN edge
.param mode=1 dm=16 dp=16
.param tfall=60u trise=110u toff=160u ton=210u tedge=10n
.csparam vsupply={vdd}
.csparam tfall={tfall}
.csparam trise={trise}
.csparam toff={toff}
.csparam ton={ton}
.csparam tedge={tedge}
.include $ROOT/netlist/charter_lna.spice
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/dut.spice

* SUPPLY RAMP
vdd vdd 0 pwl 0 0 10u {vdd}

* SOURCE AND STATIC LO
vs vs 0 dc 0
xsource vs rfin source50
vlo1 lo1 0 {vdd}
vlo2 lo2 0 0
vlo3 lo3 0 0
vlo4 lo4 0 0

* Gear integration, because the trapezoidal rule leaves a slow drift in the
* bias currents long after the circuit has settled (see startup.sp)
.option method=gear

* A state has settled once the supply current stays within 1% of its final
* value and OUT's DC level within 10 mV of its own, the final values being
* the means over the last tenth of the state. The time is counted from the end
* of the supply ramp or from the 50% point of the MODE or EN edge, and the
* later of the two signals is the settling time (charter_lna/settling.py).
* In power-down OUT is held by leakage alone, so only the supply current is
* judged there, within 1% of the running current.
*
* dut.spice holds MODE and EN at static levels, so vmode and ven are turned
* into pwls here: MODE high from power-up, low from tfall and high again from
* trise, then EN low from toff and high again from ton.
* The step is fixed at 20 ns, so the 260 us run takes at least 13000 steps.
.control
let fall_end = tfall + tedge
let rise_end = trise + tedge
let off_end = toff + tedge
let on_end = ton + tedge
alter @vmode[pwl] = [ 0 $&vsupply $&tfall $&vsupply $&fall_end 0 $&trise 0 $&rise_end $&vsupply ]
alter @ven[pwl] = [ 0 $&vsupply $&toff $&vsupply $&off_end 0 $&ton 0 $&on_end $&vsupply ]
tran 20n 260u 0 20n uic
write settling.raw v(vdd) v(mode) v(en) v(out) i(vdd)
.endc
.end
