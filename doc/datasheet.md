# charter-lna datasheet

charter-lna amplifies 300 to 960 MHz from a 50 ohm antenna port into the radio's passive mixer. It is a noise-cancelling LNA: the matching stage M1 sets the input resistance near 1/gm1, and M1's channel noise reaches OUT through M_bottom and through M_top in opposite phases, so it cancels when gm_bottom/gm_top = 1 + Rf/Rs. Every figure here is from the schematic. The run behind each table is named above it.

## Operation

In high mode the amplifier draws 9.2 mA at tt. The table gives the branch currents from the operating points of the ac_hi and ac_lo benches at tt, DM = DP = 16 (`signoff sim`, schematic).

| Branch | High mode | Low mode |
|---|---|---|
| M1, cascode and load | 1.73 mA | 1.73 mA |
| M_bottom | 7.07 mA | 3.55 mA |
| of which M_top | 0.93 mA | 0.48 mA |
| bias_cgm, DACs, mirrors and replicas | about 0.35 mA | about 0.35 mA |
| Supply power (power bench) | 16.5 mW | 10.2 mW |

The main sizes are these:
- M1 is 116/0.15 um, for gm1 of 20 mS at gm/Id near 12.
- M_bottom is two halves of 238/0.15 um, 4.1 times M1, at M1's Vgs and Vds.
- Rf is 715 ohm of res_high_po, which gives a cancelling ratio of 15.
- M_top is two halves of 12/0.15 um nfet_01v8_lvt with the body tied to the source. The layout must place it in a deep n-well.
- Cb is 1.8 pF and Rb is 21 kohm, for a high-pass corner near 4 MHz.
- OUT leaves through a 20 ohm series resistor that keeps Rollett K above 2.

MODE switches M_bottom, M_top and M_par between full and half width together, so the DC levels and the cancelling ratio stay put and only the noise figure rises. Each switch sits in a drain. The switched halves of M_par are switched by their own cascodes. The matching stage does not change, so S11 is nearly the same in both modes.

## Trim codes

Both codes go through current DACs of 2/8 um nfet_01v8 units. Each DAC gives (24 + code) units, so no code gives zero current. The DP DAC takes its reference from the DM current, so DP sets a ratio at every DM code.

| Pin | Sets | Direction | Range from code 16 | Step |
|---|---|---|---|---|
| DM4 to DM0 | M1's current, and with it every current of the amplifier | rises with the code | -38% at code 0, +35% at code 31 | 2.4% |
| DP4 to DP0 | M_par's share of I_bottom, so I_top | I_top falls as the code rises | +49 to +60% at code 0, -41 to -51% at code 31 | 3.9% or less |

These ranges are the worst of the four corners in `signoff run signoff/charter_lna.toml` (codes bench, both modes). Over every code of either pin I_par stays below 0.94 of I_bottom and I_top above 0.16 mA, so no code leaves the amplifier dead. doc/code_sweep.md lists I_top and OUT's level against each code at tt and ss_cold.

## Bias point over corners

From the ac_hi bench in `signoff run signoff/charter_lna.toml`, high mode, DM = DP = 16.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| I_bottom (mA) | 7.07 | 6.38 | 4.38 | 7.74 |
| I_bottom/I1 (width ratio 4.10) | 4.08 | 4.03 | 4.05 | 4.21 |
| I_top (mA) | 0.93 | 0.94 | 0.62 | 1.03 |
| OUT (V) | 0.34 | 0.29 | 0.24 | 0.36 |
| OUT less M1's drain (mV) | -7 | -42 | -12 | +28 |
| VDD less M_top's gate (V) | 0.74 | 0.54 | 0.61 | 0.97 |
| Supply current (mA) | 9.16 | 8.29 | 5.69 | 9.96 |
| -3 dB band (MHz) | 2.1 to 1340 | 1.7 to 1065 | 1.8 to 1094 | 2.5 to 2051 |

The constant-gm bias gives 13.3 uA at ss_cold against 20 uA at tt, so every current is lower there, while the transconductances, and with them the match and the gain, stay close to their typical values.

## Mismatch

Over 30 fixed seeds at tt (`signoff sim signoff/charter_lna.toml ac_hi --corner tt --samples 30`), I_top has a sigma of 0.11 mA (12%) and ranges from 0.69 to 1.14 mA. The spread comes mostly from M1 against M_bottom, whose current ratio has a sigma of 1.4%. The gain's sigma is 0.10 dB. The noise figure at 868 MHz ranges from 2.34 to 2.44 dB over the 30 seeds of the sign-off run, so the cancelling is not sensitive to this spread.

## Not yet built

The core's layout and extraction, the Verilog-A model with its two-tone run, and the faults that go with them are listed in signoff/pending.
