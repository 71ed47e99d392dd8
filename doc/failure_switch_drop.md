# idac5 switch drop at 1/0.15 per unit

## What failed

With one W=1 L=0.15 switch device per unit, the drop across the drain-side switches was far above the few millivolts intended. The table gives the drop of the always-on path at code 16, with 20 µA into IREF and IOUT held at 0.9 V as in `benches/idac5_codes.sp` (DC operating point of the schematic).

| Switch per unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| W=1 L=0.15 | 27.9 mV | 140.8 mV | 210.6 mV | 5.5 mV |
| W=4 L=0.15 | 5.3 mV | 58.8 mV | 127.8 mV | 1.1 mV |

## Cause

The switch source sits just below IOUT, so the body effect lifts the switch threshold to 0.85 V at tt (MS4 of the final W=4 size, same operating point), against a gate-source voltage of only 0.9 V. At 1.62 V the gate drive falls below the threshold, and the switches run in weak inversion at any practical width, at the edge of saturation at ss_hot and saturated at ss_cold.

## Fix

The switch was widened to W=4 per unit, which brings the drop to a few millivolts at tt and ff_cold. At ss the switches still drop 60 to 130 mV and work partly as cascodes. We accept this because the group drains stay far above the unit saturation voltage, and every path runs at the same density, so the code steps are unchanged. The bench gives steps of 2.5% of the code-16 current at every corner with this size.
