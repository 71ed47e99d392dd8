# Two-tone record limited by the time step

## What failed

The test of the compiled model (tests/test_model.py) drives it with two tones of 3 mV each at 868 and 869 MHz and reads the intercept from the fundamental and the IM3 product at 867 MHz. With a maximum step of 36 ps, 32 points a period, the intercept came out 0.13 dB below the cubic law's exact value. With 18 ps it came out 0.09 dB above it.

## Cause

At 3 mV a tone the IM3 product is 60 dB below the fundamental. ngspice shortens its step where the local truncation error asks for it, so the time points depend on the signal, and resampling them onto a uniform grid leaves spurs of about that size next to the tones. Linear interpolation of uniformly spaced points cannot make intermodulation, so the error comes from the uneven steps, not from the resampling.

## Fix

Both two-tone decks step at 64 points a period (18 ps), and the intercept is read at -30 dBm a tone, where the IM3 product is about 40 dB below the fundamental and the spurs no longer matter. The test drives 10 mV a tone and compares with the cubic law's exact fundamental and IM3 at that amplitude, within 0.03 dB. A factor of 2 in the cubic term would move the intercept by 1.5 dB.
