# startup bench: drift of the sensed current under trapezoidal integration

## What failed

With the default trapezoidal integration, the current sensed into the load drifted slowly after the circuit had settled. With a 1 us ramp and the 8-unit nfet diode as load, the reading fell from 20.72 uA at 5 us to 20.21 uA at 200 us at tt (schematic), while pgate and every other node of bias_cgm were already at their final values and the DC operating point gave 20.12 uA.

## Cause

The drift is numerical. It disappears with Gear integration (20.12 uA at every time point in the same run) and shrinks with a tighter reltol.

## Fix

benches/startup.sp sets `.option method=gear`. The figure at 30 us then matches the DC operating point to within 0.01 uA at the four corners.
