* charter_lna at the codes dm and dp and the mode given by the deck, with the
* pad at RFIN and the mixer at OUT. The deck supplies VDD, the source and the LO.

* CODES
* EN is high unless a deck turns ven into a pwl
ven en 0 {vdd}
vmode mode 0 {mode*vdd}
vdm4 dm4 0 {vdd*(floor(dm/16) - 2*floor(dm/32))}
vdm3 dm3 0 {vdd*(floor(dm/8) - 2*floor(dm/16))}
vdm2 dm2 0 {vdd*(floor(dm/4) - 2*floor(dm/8))}
vdm1 dm1 0 {vdd*(floor(dm/2) - 2*floor(dm/4))}
vdm0 dm0 0 {vdd*(dm - 2*floor(dm/2))}
vdp4 dp4 0 {vdd*(floor(dp/16) - 2*floor(dp/32))}
vdp3 dp3 0 {vdd*(floor(dp/8) - 2*floor(dp/16))}
vdp2 dp2 0 {vdd*(floor(dp/4) - 2*floor(dp/8))}
vdp1 dp1 0 {vdd*(floor(dp/2) - 2*floor(dp/4))}
vdp0 dp0 0 {vdd*(dp - 2*floor(dp/2))}

* AMPLIFIER
xdut vdd 0 rfin out en mode dm4 dm3 dm2 dm1 dm0 dp4 dp3 dp2 dp1 dp0 charter_lna
xpad rfin vdd 0 pad
xmix out 0 lo1 lo2 lo3 lo4 mixer
