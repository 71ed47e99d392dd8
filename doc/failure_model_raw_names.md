# Model fitted to its own output

## What failed

The first run of the model bench (`signoff sim signoff/charter_lna.toml model --corner tt`, extracted core) stopped at the two-tone record, and its folder was then read again to debug the fit. The refit matched the transistors far too well. The model's gain in the one-tone sweep followed the "transistors" within 0.01 dB up to -7 dBm a tone, 13 dB past the turning point of its own cubic term, and the model's gain at 868 MHz equalled the transistors' to every printed digit.

## Cause

The transistor deck and the model deck wrote their raw files under the same names (ac_hi.raw, channel_hi.raw, tone_hi_0.raw and so on) into the one run folder. The model's deck ran second, so every later reading of the folder took the model's records for the transistors'. The bench itself read the transistors' files before the model overwrote them, so the figures it printed were right, but any reading after the run, by a plot or by a refit, compared the model with itself.

## Fix

Every raw file carries its view in its name (transistors_ac_hi.raw, model_ac_hi.raw and so on), and each reader names the view that it wants. The compression plot of the datasheet reads both views from one folder, which is where the mix-up would have shown as two identical sets of curves. The model bench of `signoff run signoff/charter_lna.toml` now gives a gain error of 0.02 dB against the extracted core at tt and model P1dB values within 0.2 dB of the transistors', and past -16 dBm the model now compresses visibly harder than the transistors (doc/compression.png).
