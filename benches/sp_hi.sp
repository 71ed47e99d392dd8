charter_lna S-parameters, high mode
.param mode=1 dm=16 dp=16
.include $ROOT/netlist/charter_lna.spice
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/dut.spice
vdd vdd 0 {vdd}
vlo1 lo1 0 {vdd}
vlo2 lo2 0 0
vlo3 lo3 0 0
vlo4 lo4 0 0

* PORTS
* Port 1 drives RFIN through the board capacitor. Port 2 sits beside the mixer
* behind a DC block, so OUT keeps its bias and its real load.
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
xboard p1 rfin board_cap
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
cblock2 p2 out 1n
.control
sp dec 50 10meg 10g
write sp.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
