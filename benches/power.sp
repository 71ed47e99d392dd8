charter_lna supply power in both modes
.param mode=1 dm=16 dp=16
.include $ROOT/netlist/charter_lna.spice
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/dut.spice

* Idle current is taken from a power-up transient in each mode, since a failed
* operating point would silently become one and could leave the bias stuck.
vdd vdd 0 pwl 0 0 1u {vdd}
vs vs 0 dc 0
xsource vs rfin source50
vlo1 lo1 0 0
vlo2 lo2 0 0
vlo3 lo3 0 0
vlo4 lo4 0 0
.control
tran 20n 20u uic
meas tran i_hi avg i(vdd) from=15u to=19u
meas tran v_supply find v(vdd) at=19u
let p_hi_mw = -1000*i_hi*v_supply
echo "p_hi_mw = $&p_hi_mw"
alterparam mode=0
reset
tran 20n 20u uic
meas tran i_lo avg i(vdd) from=15u to=19u
meas tran v_supply find v(vdd) at=19u
let p_lo_mw = -1000*i_lo*v_supply
echo "p_lo_mw = $&p_lo_mw"
.endc
.end
