# idac5 code bench printed figures from failed runs

## What failed

The first version of `benches/idac5_codes.sp` printed plausible figures from runs that had gone wrong in two ways.

- `monotonic` came out equal to the smallest step (2.49667 at tt) rather than 0 or 1, and a file named `0` appeared in the run folder.
- While the switch models aborted at ss (see `failure_switch_nf_bins.md`), the bench still printed `iout_16_ua = 16`, `iout_0_ua = 0`, `step_min_pct = 6.25` and `monotonic = 1`.

## Cause

In the ngspice control language `>` on a `let` line is output redirection, so `let monotonic = step_min > 0` assigned the step and wrote it to the file `0`. The comparison operator is `gt`.

The current vector was created with `vector(32)`, which holds 0 to 31. When every `op` aborted, no value was written, and the vector still looked like a monotonic DAC.

## Fix

The comparison uses `gt`, and the current vector starts at -1 for every code. A code whose operating point fails now shows a negative current and a failed monotonic flag rather than a believable number.
