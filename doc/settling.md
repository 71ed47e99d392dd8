# Settling

Written by `make datasheet` from the settling bench (benches/settling.sp) through signoff/charter_lna.toml, run by
`signoff sim signoff/charter_lna.toml settling --corner CORNER --samples 0` at each corner, DM = DP = 16.
The supply ramps from 0 V in 10 us, MODE falls at 60 us and rises again at 110 us, and EN falls
at 160 us and rises again at 210 us. A state has settled once the supply current stays within 1%
of its final value and OUT's DC level within 10 mV of its own, the final values being the means
over the last tenth of the state. Times count from the end of the ramp or from the 50% point of
the MODE or EN edge. settle_ramp_us, settle_to_low_us, settle_to_high_us and settle_wake_us are
the later of the two signals. In power-down OUT is held by leakage alone and drifts for about a
millisecond, so settle_power_down_us judges the supply current alone, within 1% of the running
current. The bench steps at 20 ns,
so times below about 0.05 us only say that the signal never left its band by much. A zero after the
ramp means that both signals were already within their bands when the ramp ended.

Cells: lna_core extracted by Magic, bias_cgm extracted by Magic.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| settle_ramp_us | 0.8139 | 2.332 | 2.674 | 0 | 0.3921 |
| settle_ramp_idd_us | 0.8139 | 2.332 | 2.674 | 0 | 0.3921 |
| settle_ramp_out_us | 0.6396 | 1.794 | 2.257 | 0 | 0.3687 |
| settle_to_low_us | 0.978 | 1.103 | 0.9229 | 0.8336 | 0.9012 |
| settle_to_low_idd_us | 0.978 | 1.103 | 0.9229 | 0.8336 | 0.9012 |
| settle_to_low_out_us | 0.08921 | 0.06381 | 0.03345 | 0.1146 | 0.06177 |
| settle_to_high_us | 0.9879 | 1.119 | 0.9393 | 0.8383 | 0.9068 |
| settle_to_high_idd_us | 0.9879 | 1.119 | 0.9393 | 0.8383 | 0.9068 |
| settle_to_high_out_us | 0.08739 | 0.06367 | 0.03416 | 0.1217 | 0.06112 |
| settle_power_down_us | 0.06536 | 0.0792 | 0.07824 | 0.0526 | 0.0664 |
| settle_wake_us | 3.182 | 4.02 | 3.755 | 2.423 | 2.746 |
| settle_wake_idd_us | 3.182 | 4.02 | 3.755 | 2.423 | 2.746 |
| settle_wake_out_us | 2.874 | 3.475 | 3.317 | 2.187 | 2.253 |
| idd_high_ma | 9.12 | 8.189 | 5.649 | 9.87 | 12.92 |
| idd_low_ma | 5.62 | 5.064 | 3.488 | 6.059 | 7.993 |
| out_high_v | 0.3421 | 0.2978 | 0.2401 | 0.3643 | 0.3372 |
| out_low_v | 0.3412 | 0.2951 | 0.2395 | 0.3647 | 0.3377 |
