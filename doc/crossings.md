# Corner crossings

Written by `make crossings` from `signoff run benches/crossings.toml`.
The DAC row runs idac5 alone, from the schematic netlist that its deck includes.

Cells: lna_core extracted by Magic, bias_cgm from its schematic.

| Row | Limit | ss_cold_rlow | ss_hot_rlow | ff_hot_rhigh | ff_cold_low_supply | ff_cold_rhigh | tt_hot_low_supply | tt_cold_high_supply |
|---|---|---|---|---|---|---|---|---|
| nf_hi | at most 4.0 dB | 1.932 | 2.845 | 2.957 | 1.85 | 1.889 | 2.855 | 1.856 |
| gain_hi | at least 14.0 dB | 18.59 | 16.88 | 18.31 | 19.49 | 19.53 | 18.62 | 19.88 |
| gain_lo | at least 14.0 dB | 17.71 | 16.39 | 17.38 | 18.51 | 18.51 | 17.78 | 18.87 |
| s11_hi | at most -8.0 dB | -14.34 | -12.3 | -9.907 | -14.11 | -11.34 | -11.63 | -13.47 |
| s11_lo | at most -8.0 dB | -14.85 | -12.44 | -8.903 | -15.76 | -10.68 | -11.04 | -13.37 |
| nf_lo | at most 6.0 dB | 2.813 | 4.056 | 4.085 | 2.634 | 2.686 | 3.994 | 2.681 |
| stability_hi | at least 1.0  | 2.268 | 2.477 | 2.308 | 2.131 | 2.137 | 2.29 | 2.16 |
| stability_lo | at least 1.0  | 2.044 | 2.193 | 2.151 | 1.99 | 1.967 | 2.07 | 1.96 |
| startup | at least 5.0 uA | 21.2 | 31.76 | 18.3 | 20.25 | 12.93 | 23.22 | 16.12 |
| dac_monotonic | at least 1  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
