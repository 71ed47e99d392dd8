bias_cgm start-up from an all-zero supply into the idac5 reference diode

* SUPPLY RAMP
vsupply vdd 0 pwl 0 0 10u {vdd}

* REFERENCE INTO THE DAC AT CODE 16
* EN rides on the ramping supply, as when the IP is powered up enabled
xbias vdd 0 iref vdd bias_cgm
vsense iref iref_load 0
.include $ROOT/build/xschem/idac5.spice
xdac vdd 0 iref_load vdd vdd 0 0 0 0 idac5

* Gear integration, because the trapezoidal rule leaves a slow drift of a few
* percent in the sensed current long after the circuit has settled
.option method=gear

* Every node starts at 0 V, so only the start-up circuit can lift the loop
* out of its zero-current state. The figure is read 20 us after the ramp.
.control
tran 10n 30u uic
let ibias = i(vsense)*1e6
meas tran ibias_ua find ibias at=30u
.endc
.end
