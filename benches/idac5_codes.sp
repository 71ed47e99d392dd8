idac5 trim DAC, all 32 codes with IOUT held at 0.9 V

* SUPPLIES AND REFERENCE
VVDD VDD 0 {vdd}
VVSS VSS 0 0
IREF VDD IREF 20u

* OUTPUT HELD AT 0.9 V
VBIAS bias 0 0.9
VSENSE bias IOUT 0

* CODE INPUTS
VD4 D4 0 0
VD3 D3 0 0
VD2 D2 0 0
VD1 D1 0 0
VD0 D0 0 0

.include $ROOT/build/xschem/idac5.spice
XDUT VDD VSS IREF IOUT D4 D3 D2 D1 D0 idac5

.control
set num_threads=1

* Vectors are made in the const plot, which outlives every op plot
let high = @vvdd[dc]
* Start at -1 so that a code whose op fails shows up as a negative current
let iout = 0 * vector(32) - 1
let code = 0
while code < 32
  alter vd4 dc = high * (floor(code / 16) % 2)
  alter vd3 dc = high * (floor(code / 8) % 2)
  alter vd2 dc = high * (floor(code / 4) % 2)
  alter vd1 dc = high * (floor(code / 2) % 2)
  alter vd0 dc = high * (code % 2)
  op
  let const.iout[code] = i(vsense) * 1e6
  destroy all
  let code = code + 1
end

* STEPS
let steps = vector(31)
let index = 0
while index < 31
  let steps[index] = iout[index + 1] - iout[index]
  let index = index + 1
end
let steps_pct = 100 * steps / iout[16]
let step_min = vecmin(steps_pct)
let step_max = vecmax(steps_pct)
let monotonic = step_min gt 0
let iout_16 = iout[16]
let iout_0 = iout[0]
let iout_31 = iout[31]

* COMPLIANCE AT CODE 16
* Deviation from the 0.9 V current while IOUT moves from 0.6 V to VDD
let nominal = 0
let dev_min = 0
let dev_max = 0
alter vd4 dc = high
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
op
let const.nominal = i(vsense)
destroy all
dc vbias 0.6 $&high 0.01
let const.dev_min = vecmin(100 * (i(vsense) / nominal - 1))
let const.dev_max = vecmax(100 * (i(vsense) / nominal - 1))
destroy all

echo "step_min_pct = $&step_min"
echo "step_max_pct = $&step_max"
echo "iout_16_ua = $&iout_16"
echo "iout_0_ua = $&iout_0"
echo "iout_31_ua = $&iout_31"
echo "monotonic = $&monotonic"
echo "compliance_min_pct = $&dev_min"
echo "compliance_max_pct = $&dev_max"
.endc

.end
