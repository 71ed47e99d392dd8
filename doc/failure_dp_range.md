# DP range too wide after the longer M_bottom

## What failed

After M1 and M_bottom moved from L = 0.15 to 0.18 um (the gain fix at ff_hot), the codes rows of `signoff run signoff/charter_lna_schematic.toml` (schematic) failed at two corners. At ff_cold the largest DP step was 5.14% of I_top against 5%, and I_par reached 0.960 of I_bottom at DP = 31 against 0.95. At tt I_par reached 0.953. DP moved I_top by +71% and -61% at tt, far more than the ±50% that the plan asks for.

## Cause

DP fed 12 units of M_par in each half, 60 uA of M_par per code at tt. Before the change that range had about one step of margin on the I_par row. The longer M_bottom lowered I_top at ff_cold from 1.03 to 0.93 mA, and the margin was gone. The range itself was twice what the trim needs, so each step was larger than it had to be.

## Fix

DP's share of M_par is now 10 units a half (MDA, MDB) instead of 12, and the fixed part (MPA, MPB) grew from 18 to 20 units a half to keep I_top at code 16 where it was.

A first try with 8 units a half and 22 fixed went too far. It passed at tt, ss_cold and ff_cold, but in the whole schematic run DP then lowered I_top by only 33.0% at ff_hot against the 35% row (codes_dp_down), because I_top is largest at the hot corners.

With 10 units, `signoff sim signoff/charter_lna_schematic.toml codes` at all five corners (schematic) gives these results:
- DP moves I_top by +47 to +64% and by -40 to -54%, in steps of 4.2% or less.
- I_par stays at or below 0.944 of I_bottom (at ff_cold).
- The noise figure at 868 MHz moved by less than 0.01 dB at tt and ss_hot.
