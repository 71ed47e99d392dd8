# bias_cgm: supply sensitivity of the plain beta multiplier

## What failed

The first bias_cgm was a plain beta multiplier, with the drain of MN2 taken straight to the PMOS diode. Its output moved by 7.5 %/V (DC sweep of VDD from 1.62 to 1.98 V, tt, pre-layout netlist with an 8-unit nfet diode as load), which is 2.7 % across the supply range. Longer PMOS devices made it worse, because the kit's pfet at L = 8 has about three times the gds/Id of L = 4 (1.6 %/V against 0.5 %/V at 10 uA, tt), and the same sweep gave 15 %/V.

## Cause

The drain of MN2 sits one Vsg below VDD, so it follows the supply one for one. MN2 runs in moderate inversion, and the drop across R1 is only about 90 mV at tt, so a millivolt of drain-induced Vth shift changes the current by about 2 %. Replacing the PMOS pair with an ideal mirror left 6.4 %/V, which places the error in MN2 and not in the PMOS devices.

## Fix

MN3 cascodes MN2. Its gate is taken from the MP1 branch through R2 to R4, three units of R1 in series above ngate, so it sits 3 IR above ngate and tracks the loop over process and temperature without another branch. At ss_cold and 1.62 V the cascode keeps 0.18 V across itself and MN2 keeps 0.15 V. The output now moves by 2.3 %/V at tt (0.84 % from 1.62 to 1.98 V, same sweep with the idac5 reference diode as load, schematic), and by 2.2 to 2.4 %/V at the other three corners. The PMOS devices stay at L = 4.
