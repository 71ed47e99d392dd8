# Rf larger than sized

## What failed

Rf was drawn as res_high_po W = 1.41 um, L = 1.9 um for about 490 ohm, from a sheet resistance taken off a 10 um long test resistor. A DC run of that resistor alone (tt) gave 715 ohm.

## Cause

res_high_po has about 280 ohm of head resistance at W = 1.41 um, in its contacts and end regions. A 10 um resistor hides it in the sheet value, but at L = 1.9 um it is 40% of the total.

## Fix

Every res_high_po value was recomputed as 280 ohm x 1.41/W plus 230 ohm per um x 1.41/W of length, and checked with a DC run. We kept Rf at 715 ohm, because the larger cancelling ratio (1 + Rf/Rs = 15) lowered the noise figure with no other cost in band, and sized M_top for that ratio. The stretch row for IIP3 will feel the larger swing at node B.
