# Pad capacitance

Written by `make pad-sweep` from the sp_hi and sp_lo benches through signoff/charter_lna.toml, so lna_core and
bias_cgm are their extractions. Both benches ran at every corner with pad_metal_pf set to each of
0.1,0.2,0.3,0.4,0.5,0.6,0.7.

The pad fixture holds the radio's two ESD diodes, drawn as stripes of 100 um perimeter and 36 um2, and
the pad's metal as a MIM capacitor of pad_metal_pf picofarads at the typical MIM corner. An .ac deck
of the fixture alone, outside this target, reads 0.095 pF for the diode pair at 0.85 V at tt and
0.11 pF at ss_hot, so the default metal of 0.3 pF makes a pad of 0.39 pF at tt. Each figure below is
the worst S11 from 300 to 960 MHz in dB.

Cells: lna_core extracted by Magic, bias_cgm extracted by Magic.

s11_hi, at most -8.0 dB:

| pad_metal_pf | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.1 | -13.5 | -10.22 | -10.48 | -15.28 | -12.58 |
| 0.2 | -12.98 | -9.903 | -10.15 | -14.66 | -12.15 |
| 0.3 | -12.49 | -9.583 | -9.812 | -14.08 | -11.74 |
| 0.4 | -12.01 | -9.262 | -9.477 | -13.54 | -11.34 |
| 0.5 | -11.56 | -8.945 | -9.145 | -13.03 | -10.96 |
| 0.6 | -11.12 | -8.632 | -8.82 | -12.56 | -10.6 |
| 0.7 | -10.71 | -8.325 | -8.502 | -12.11 | -10.25 |

s11_lo, at most -8.0 dB:

| pad_metal_pf | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.1 | -12.91 | -9.017 | -9.292 | -18.38 | -13.1 |
| 0.2 | -12.62 | -8.838 | -9.104 | -17.65 | -12.75 |
| 0.3 | -12.3 | -8.641 | -8.896 | -16.95 | -12.4 |
| 0.4 | -11.96 | -8.43 | -8.674 | -16.27 | -12.05 |
| 0.5 | -11.62 | -8.208 | -8.442 | -15.62 | -11.69 |
| 0.6 | -11.27 | -7.978 (missed) | -8.201 | -15.01 | -11.34 |
| 0.7 | -10.92 | -7.744 (missed) | -7.957 (missed) | -14.43 | -11 |

Every row holds at every corner up to pad_metal_pf = 0.5. The next value, 0.6, misses s11_lo at ss_hot.
