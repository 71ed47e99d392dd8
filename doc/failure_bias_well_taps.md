# bias_cgm mirror rows too far from a well tap

## What failed

The first drawing of bias_cgm failed Magic's full DRC with nine LU.3 errors (P-diff distance to N-tap must be under 15 um). Every error lay in the middle of the PMOS mirror rows, on the drain and source stripes of the centre fingers.

## Cause

The mirror is four rows of ten 10/4 fingers, 43.2 um of diffusion each. The well was tapped only by the two tap columns at the ends of the rows and by the tap row above the top row, so the centre of each row sat about 21 um from the nearest tap. The KLayout deck has no latch-up rule, so only Magic's rules catch this.

## Fix

An n-tap strip now runs between each pair of rows and joins both end columns, so no P-diff in the mirror is more than about 11 um from a tap. The row pitch grew from 11.4 um to 12.4 um to make room, which made the cell 3 um taller. Magic's full rules and the KLayout deck then report no error.
