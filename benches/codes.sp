charter_lna trim codes, both modes, operating points
.param mode=1 dm=16 dp=16
.include $ROOT/netlist/charter_lna.spice
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/dut.spice
vdd vdd 0 {vdd}
vs vs 0 dc 0
xsource vs rfin source50
vlo1 lo1 0 {vdd}
vlo2 lo2 0 0
vlo3 lo3 0 0
vlo4 lo4 0 0
.control
* Loop counters live in the constants plot, which every op plot can see
let modevalue = 1
let pin = 0
let code = 0
op
setplot const
let supply = op1.v(vdd)
echo "mode pin code i1 ibottom itop ipar out idd" > codes.txt

* SWEEP
* Each pin runs through its 32 codes with the other at 16, in both modes.
while modevalue >= 0
  let level = modevalue*supply
  alter vmode = $&level
  let pin = 0
  while pin < 2
    let code = 0
    while code < 32
      let bit4 = supply*(floor(code/16) - 2*floor(code/32))
      let bit3 = supply*(floor(code/8) - 2*floor(code/16))
      let bit2 = supply*(floor(code/4) - 2*floor(code/8))
      let bit1 = supply*(floor(code/2) - 2*floor(code/4))
      let bit0 = supply*(code - 2*floor(code/2))
      if pin = 0
        alter vdm4 = $&bit4
        alter vdm3 = $&bit3
        alter vdm2 = $&bit2
        alter vdm1 = $&bit1
        alter vdm0 = $&bit0
      else
        alter vdp4 = $&bit4
        alter vdp3 = $&bit3
        alter vdp2 = $&bit2
        alter vdp1 = $&bit1
        alter vdp0 = $&bit0
      end
      op
      .include $ROOT/benches/currents.control
      let ipar = ibottom - itop
      let idd = -i(vdd)
      echo "$&modevalue $&pin $&code $&i1 $&ibottom $&itop $&ipar $&v(out) $&idd" >> codes.txt
      let code = code + 1
    end

    * back to the nominal code 16 before the other pin moves
    let high = supply
    if pin = 0
      alter vdm4 = $&high
      alter vdm3 = 0
      alter vdm2 = 0
      alter vdm1 = 0
      alter vdm0 = 0
    else
      alter vdp4 = $&high
      alter vdp3 = 0
      alter vdp2 = 0
      alter vdp1 = 0
      alter vdp0 = 0
    end
    let pin = pin + 1
  end
  let modevalue = modevalue - 1
end
.endc
.end
