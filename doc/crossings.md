# Corner crossings

Written by `make crossings` from `signoff run benches/crossings.toml`.
The DAC row runs idac5 alone, from the schematic netlist that its deck includes.

Cells: lna_core extracted by Magic, bias_cgm extracted by Magic.

| Row | Limit | ss_cold_rlow | ss_hot_rlow | ff_hot_rhigh | ff_cold_low_supply | ff_cold_rhigh | ff_hot_high_supply | tt_hot_low_supply | tt_cold_high_supply |
|---|---|---|---|---|---|---|---|---|---|
| nf_hi | at most 4.0 dB | 1.944 | 2.882 | 3.004 | 1.855 | 1.915 | 2.556 | 2.895 | 1.885 |
| gain_hi | at least 14.0 dB | 18.53 | 16.82 | 18.25 | 19.42 | 19.48 | 19.67 | 18.57 | 19.82 |
| gain_lo | at least 14.0 dB | 17.64 | 16.28 | 17.25 | 18.44 | 18.45 | 18.79 | 17.67 | 18.81 |
| s11_hi | at most -8.0 dB | -13.55 | -11.69 | -9.547 | -13.44 | -10.94 | -13.84 | -11.13 | -12.84 |
| s11_lo | at most -8.0 dB | -14.24 | -11.96 | -8.689 | -15.12 | -10.46 | -15.51 | -10.73 | -12.97 |
| nf_lo | at most 6.0 dB | 2.846 | 4.095 | 4.13 | 2.659 | 2.713 | 3.711 | 4.034 | 2.711 |
| stability_hi | at least 1.0  | 2.276 | 2.492 | 2.318 | 2.143 | 2.147 | 2.325 | 2.301 | 2.169 |
| stability_lo | at least 1.0  | 2.081 | 2.234 | 2.181 | 2.029 | 2.001 | 2.171 | 2.108 | 1.996 |
| startup | at least 5.0 uA | 21.23 | 31.8 | 18.28 | 20.28 | 12.94 | 30.38 | 23.24 | 16.14 |
| dac_monotonic | at least 1  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| power_down_corners | at most 5.0 uA | 0.276 | 0.3935 | 3.348 | 0.3301 | 0.8831 | 4.124 | 0.7855 | 0.8202 |
| power_down_rfin | at most 200.0 mV | 124.9 | 141.9 | 102.2 | 114.6 | 6.56 | 132.1 | 83.54 | 22.44 |
