# Macro's core placed 16 um off its wiring

## What failed

The first drawing of the macro charter_lna failed LVS with 74 nets in the layout against 59 in the schematic. RFIN, VDD, EN, MODE and the code pins of the macro reached none of the core's devices.

## Cause

`place_cell` puts a cell's lower left corner at the given point, not its origin. lna_core's supply spines reach 16 um left of its origin, so placing it at (0, 0) moved every core shape 16 um right, while the macro's wiring was drawn in the core's own coordinates. Every macro wire then ended short of the core's pin it was meant to meet. Inside lna_core this never showed, because each leaf's lower left corner is its origin.

## Fix

The macro places lna_core with its lower left corner at (-16, 0), so its origin stays at the macro's. The macro's LVS then matches, and its DRC is clean.
