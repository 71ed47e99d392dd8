# Corner crossings

Written by `make crossings` from `signoff run benches/crossings.toml`.
The DAC row runs idac5 alone, from the schematic netlist that its deck includes.

Cells: lna_core extracted by Magic, bias_cgm extracted by Magic.

| Row | Limit | ss_cold_rlow | ss_hot_rlow | ff_hot_rhigh | ff_cold_low_supply | ff_cold_rhigh | tt_hot_low_supply | tt_cold_high_supply |
|---|---|---|---|---|---|---|---|---|
| nf_hi | at most 4.0 dB | 1.931 | 2.843 | 2.964 | 1.849 | 1.888 | 2.855 | 1.855 |
| gain_hi | at least 14.0 dB | 18.58 | 16.87 | 18.27 | 19.48 | 19.52 | 18.61 | 19.87 |
| gain_lo | at least 14.0 dB | 17.7 | 16.38 | 17.34 | 18.51 | 18.5 | 17.76 | 18.86 |
| s11_hi | at most -8.0 dB | -14.36 | -12.3 | -9.856 | -14.14 | -11.33 | -11.62 | -13.48 |
| s11_lo | at most -8.0 dB | -14.83 | -12.42 | -8.835 | -15.75 | -10.64 | -11 | -13.33 |
| nf_lo | at most 6.0 dB | 2.81 | 4.054 | 4.093 | 2.632 | 2.684 | 3.993 | 2.679 |
| stability_hi | at least 1.0  | 2.264 | 2.473 | 2.302 | 2.128 | 2.133 | 2.286 | 2.156 |
| stability_lo | at least 1.0  | 2.034 | 2.19 | 2.147 | 1.987 | 1.964 | 2.067 | 1.958 |
| startup | at least 5.0 uA | 21.23 | 31.8 | 18.28 | 20.28 | 12.94 | 23.24 | 16.14 |
| dac_monotonic | at least 1  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
