# Two-tone intermodulation

Written by `make iip3` (charter_lna/iip3.py) from the model fitted by the model bench in build/sim/iip3_fit/spec/model/tt, on the extracted lna_core and bias_cgm at tt. Two equal tones at 868 and 869 MHz drive RFIN through 50 ohm and the board's 1 nF, in high mode, and OUT carries the mixer. IIP3 is read from each level by the slopes of 1 and 3.

## Model

| each tone (dBm) | fundamental at OUT (dBV) | IM3 at OUT (dBV) | IIP3 (dBm) |
|---:|---:|---:|---:|
| -45 | -35.27 | -104.60 | -10.33 |
| -40 | -30.29 | -89.67 | -10.31 |
| -35 | -25.34 | -74.65 | -10.35 |
| -30 | -20.54 | -59.65 | -10.44 |
| -25 | -16.18 | -44.66 | -10.76 |
| -20 | -13.42 | -30.67 | -11.37 |
| -15 | -12.46 | -24.72 | -8.87 |
| -10 | -12.11 | -22.67 | -4.72 |

## Extracted transistors

| each tone (dBm) | fundamental at OUT (dBV) | IM3 at OUT (dBV) | IIP3 (dBm) |
|---:|---:|---:|---:|
| -30 | -20.45 | -61.61 | -9.42 |

At -30 dBm a tone, the model's IM3 is +1.96 dB from the transistors', and its fundamental -0.08 dB.
