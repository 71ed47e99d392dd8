# Settling

Written by `make datasheet` from the settling bench (benches/settling.sp) through signoff/charter_lna.toml, run by
`signoff sim signoff/charter_lna.toml settling --corner CORNER --samples 0` at each corner, DM = DP = 16.
The supply ramps from 0 V in 10 us, MODE falls at 60 us and rises again at 110 us.
A state has settled once the supply current stays within 1% of its final value and OUT's DC level
within 10 mV of its own, the final values being the means over the last tenth of the state.
Times count from the end of the ramp or from the 50% point of the MODE edge. settle_ramp_us,
settle_to_low_us and settle_to_high_us are the later of the two signals. The bench steps at 20 ns,
so times below about 0.05 us only say that the signal never left its band by much. A zero after the
ramp means that both signals were already within their bands when the ramp ended.

Cells: lna_core extracted by Magic, bias_cgm from its schematic.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| settle_ramp_us | 0.6895 | 2.181 | 2.539 | 0 | 0.2829 |
| settle_ramp_idd_us | 0.6895 | 2.181 | 2.539 | 0 | 0.262 |
| settle_ramp_out_us | 0.5326 | 1.656 | 2.128 | 0 | 0.2829 |
| settle_to_low_us | 0.9781 | 1.104 | 0.9233 | 0.8337 | 0.9033 |
| settle_to_low_idd_us | 0.9781 | 1.104 | 0.9233 | 0.8337 | 0.9033 |
| settle_to_low_out_us | 0.08816 | 0.06325 | 0.032 | 0.1139 | 0.06148 |
| settle_to_high_us | 0.988 | 1.119 | 0.9397 | 0.8383 | 0.9088 |
| settle_to_high_idd_us | 0.988 | 1.119 | 0.9397 | 0.8383 | 0.9088 |
| settle_to_high_out_us | 0.08741 | 0.06265 | 0.03289 | 0.1214 | 0.06091 |
| idd_high_ma | 9.11 | 8.184 | 5.643 | 9.857 | 12.96 |
| idd_low_ma | 5.614 | 5.061 | 3.484 | 6.051 | 8.02 |
| out_high_v | 0.3419 | 0.2977 | 0.2399 | 0.364 | 0.3379 |
| out_low_v | 0.341 | 0.2951 | 0.2393 | 0.3644 | 0.3384 |
