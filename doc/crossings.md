# Corner crossings

Written by `make crossings` from `signoff run benches/crossings.toml`.
The DAC row runs idac5 alone, from the schematic netlist that its deck includes.

Cells: lna_core extracted by Magic, bias_cgm extracted by Magic.

| Row | Limit | ss_cold_rlow | ss_hot_rlow | ff_hot_rhigh | ff_cold_low_supply | ff_cold_rhigh | ff_hot_high_supply | tt_hot_low_supply | tt_cold_high_supply |
|---|---|---|---|---|---|---|---|---|---|
| nf_hi | at most 4.0 dB | 1.95 | 2.89 | 3.007 | 1.856 | 1.918 | 2.558 | 2.901 | 1.888 |
| gain_hi | at least 14.0 dB | 18.55 | 16.82 | 18.24 | 19.44 | 19.51 | 19.68 | 18.57 | 19.85 |
| gain_lo | at least 14.0 dB | 17.64 | 16.28 | 17.26 | 18.45 | 18.46 | 18.8 | 17.68 | 18.82 |
| s11_hi | at most -8.0 dB | -13.54 | -11.69 | -9.567 | -13.43 | -10.96 | -13.84 | -11.15 | -12.84 |
| s11_lo | at most -8.0 dB | -14.25 | -11.97 | -8.71 | -15.13 | -10.48 | -15.52 | -10.74 | -12.99 |
| nf_lo | at most 6.0 dB | 2.846 | 4.096 | 4.13 | 2.66 | 2.714 | 3.712 | 4.035 | 2.711 |
| stability_hi | at least 1.0  | 2.291 | 2.504 | 2.326 | 2.155 | 2.156 | 2.331 | 2.313 | 2.18 |
| stability_lo | at least 1.0  | 2.082 | 2.235 | 2.181 | 2.03 | 2.002 | 2.171 | 2.108 | 1.997 |
| startup | at least 5.0 uA | 21.23 | 31.8 | 18.28 | 20.28 | 12.94 | 30.38 | 23.24 | 16.14 |
| dac_monotonic | at least 1  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| power_down_corners | at most 5.0 uA | 0.276 | 0.3927 | 3.322 | 0.33 | 0.883 | 4.071 | 0.7807 | 0.8202 |
| power_down_rfin | at most 200.0 mV | 124.9 | 141.9 | 102.2 | 114.6 | 6.56 | 132.1 | 83.54 | 22.44 |
