# charter-lna datasheet

charter-lna amplifies 300 to 960 MHz from a 50 ohm antenna port into the radio's passive mixer. It is a noise-cancelling LNA: the matching stage M1 sets the input resistance near 1/gm1, and M1's channel noise reaches OUT through M_bottom and through M_top in opposite phases, so it cancels when gm_bottom/gm_top = 1 + Rf/Rs. The core is drawn in Magic, and bias_cgm stays a schematic beside it. Each table names the run behind it and says whether its figures come from the schematic or from the extracted core.

## Operation

In high mode the amplifier draws 9.1 mA at tt. The table gives the branch currents from the bias_hi and bias_lo benches at tt, DM = DP = 16 (`signoff run signoff/charter_lna_schematic.toml`, schematic). The supply power comes from the power bench in `signoff run signoff/charter_lna.toml` (extracted core).

| Branch | High mode | Low mode |
|---|---|---|
| M1, cascode and load | 1.73 mA | 1.73 mA |
| M_bottom | 7.04 mA | 3.53 mA |
| of which M_top | 0.92 mA | 0.48 mA |
| bias_cgm, DACs, mirrors and replicas | about 0.35 mA | about 0.35 mA |
| Supply power | 16.4 mW | 10.1 mW |

The main sizes are these:
- M1 is 139.2/0.18 um, for gm1 of 20 mS at gm/Id near 12.
- M_bottom is two halves of 285.6/0.18 um, 4.1 times M1, at M1's Vgs and Vds. The 0.18 um length halves M_bottom's output conductance at OX against 0.15 um, which holds the gain at ff_hot.
- Rf is 715 ohm of res_high_po, which gives a cancelling ratio of 15.
- M_par is two halves, each of 20 units of 6/0.5 um pfet_01v8_lvt mirrored from the DM diode and 10 units mirrored from the DP diode, each behind its cascode.
- M_top is two halves of 12/0.15 um nfet_01v8_lvt with the body tied to the source, drawn in a deep n-well.
- Cb is 1.8 pF and Rb is 21 kohm, for a high-pass corner near 4 MHz.
- OUT leaves through a 20 ohm series resistor that keeps Rollett K above 2.

MODE switches M_bottom, M_top and M_par between full and half width together, so the DC levels and the cancelling ratio stay put and only the noise figure rises. Each switch sits in a drain. The switched halves of M_par are switched by their own cascodes. The matching stage does not change, so S11 is nearly the same in both modes.

## Trim codes

Both codes go through current DACs of 2/8 um nfet_01v8 units. Each DAC gives (24 + code) units, so no code gives zero current. The DP DAC takes its reference from the DM current, so DP sets a ratio at every DM code.

| Pin | Sets | Direction | Range from code 16 | Step |
|---|---|---|---|---|
| DM4 to DM0 | M1's current, and with it every current of the amplifier | rises with the code | -37 to -38% at code 0, +33 to +35% at code 31 | 2.4% or less |
| DP4 to DP0 | M_par's share of I_bottom, so I_top | I_top falls as the code rises | +47 to +64% at code 0, -40 to -54% at code 31 | 4.2% or less |

These ranges span the five corners in `signoff run signoff/charter_lna_schematic.toml` (codes bench, both modes, schematic). Over every code of either pin I_par stays at or below 0.945 of I_bottom and I_top at or above 0.18 mA, so no code leaves the amplifier dead. doc/code_sweep.md lists I_top and OUT's level against each code at tt and ss_cold.

## Bias point over corners

From the bias_hi bench in `signoff run signoff/charter_lna_schematic.toml` (schematic), high mode, DM = DP = 16, and the -3 dB band from the ac_hi bench in `signoff run signoff/charter_lna.toml` (extracted core).

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| I_bottom (mA) | 7.04 | 6.33 | 4.38 | 7.63 | 9.99 |
| I_bottom/I1 (width ratio 4.10) | 4.07 | 3.99 | 4.05 | 4.18 | 4.05 |
| I_top (mA) | 0.92 | 0.88 | 0.64 | 0.97 | 1.37 |
| OUT (V) | 0.34 | 0.30 | 0.24 | 0.37 | 0.34 |
| OUT less M1's drain (mV) | -6 | -34 | -13 | +30 | -9 |
| VDD less M_top's gate (V) | 0.74 | 0.54 | 0.61 | 0.97 | 0.58 |
| Supply current (mA) | 9.13 | 8.24 | 5.70 | 9.84 | 12.97 |
| -3 dB band, from the peak near 35 MHz (MHz) | 2.0 to 957 | 1.6 to 851 | 1.7 to 879 | 2.6 to 1218 | 2.3 to 1175 |

The constant-gm bias gives 13.3 uA at ss_cold against 20 uA at tt, so every current is lower there, while the transconductances, and with them the match and the gain, stay close to their typical values. At ff_hot the low resistors raise every current by about 40%. The gain falls by about 3 dB from its peak near 35 MHz to 960 MHz, so the -3 dB edge lies near the top of the band. Every in-band gain stays above 17 dB (README).

## Mismatch

Over 30 fixed seeds at tt on the extracted core (`signoff sim signoff/charter_lna.toml bias --corner tt --samples 30`), I_top has a sigma of 0.098 mA (11%) and ranges from 0.75 to 1.19 mA. The spread comes mostly from M1 against M_bottom, whose current ratio has a sigma of 1.4%. The noise figure at 868 MHz ranges from 2.31 to 2.40 dB over the 30 seeds of the sign-off run, so the cancelling is not sensitive to this spread. At DP = 31 the worst seed takes I_par to 0.962 of I_bottom, above the 0.95 that the codes rows hold at the nominal devices, and I_top stays above 0.27 mA there.

## Noise not simulated

The kit's transistor models have no gate resistance, and the extraction adds none. doc/gate_resistance.md estimates the noise of M_bottom's gate at 0.11 dB more noise figure in high mode and 0.17 dB in low mode at ss_hot, with every gate finger contacted at both ends. The simulated figures do not include it.

## Not yet built

The Verilog-A model with its two-tone run, and the circuit fault that goes with it, are listed in signoff/pending.

## Figures at every corner

<!-- rows: written by make datasheet from the last sign-off run -->
Written by `make datasheet` from the last `signoff run` of each configuration listed below the table. The source column says what the row's bench simulated:
- extracted: lna_core from its layout's extraction, bias_cgm from its schematic
- schematic: every cell from its schematic
- model: the behavioural model

An empty cell is a corner that the row does not cover. A figure that the run did not produce reads not run.

| Row | Source | Configuration | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| nf_hi | extracted | charter_lna.toml | at most 4 dB | 2.381 dB | 3.196 dB | 2.248 dB | 1.798 dB | 2.623 dB |
| gain_hi | extracted | charter_lna.toml | at least 14 dB | 19.59 dB | 17.92 dB | 18.1 dB | 20.16 dB | 18.45 dB |
| s11_hi | extracted | charter_lna.toml | at most -8 dB | -13.08 dB | -9.939 dB | -10.17 dB | -14.82 dB | -12.27 dB |
| s11_lo | extracted | charter_lna.toml | at most -8 dB | -12.63 dB | -8.832 dB | -9.09 dB | -17.8 dB | -12.85 dB |
| nf_lo | extracted | charter_lna.toml | at most 6 dB | 3.379 dB | 4.296 dB | 3.071 dB | 2.543 dB | 3.798 dB |
| nf_hi_mismatch | extracted | charter_lna.toml | at most 3.5 dB | 2.404 dB, worst of 30 samples |  |  |  |  |
| power_hi | extracted | charter_lna.toml | at most 22 mW | 16.4 mW |  |  |  |  |
| iip3 (stretch) | model | charter_lna.toml | at least -10 dBm | not run |  |  |  |  |
| nf_hi_typical (stretch) | extracted | charter_lna.toml | at most 3 dB | 2.381 dB |  |  |  |  |
| function_typical | extracted | charter_lna.toml | at least 14 dB | 19.76 dB |  |  |  |  |
| function | extracted | charter_lna.toml | at least 14 dB | 19.76 dB | 17.8 dB | 17.98 dB | 20.34 dB | 18.61 dB |
| stability_hi | extracted | charter_lna.toml | at least 1 | 2.2 | 2.35 | 2.256 | 2.133 | 2.325 |
| stability_lo | extracted | charter_lna.toml | at least 1 | 1.989 | 2.105 | 2.051 | 1.975 | 2.143 |
| startup | schematic | charter_lna.toml | at least 5 uA | 20.12 uA | 19.12 uA | 13.33 uA | 20.42 uA | 30.06 uA |
| model_agreement | model | charter_lna.toml | at most 0.5 dB | not run |  |  |  |  |
| gain_lo | extracted | charter_lna.toml | at least 14 dB | 18.62 dB | 17.06 dB | 17.13 dB | 19.18 dB | 17.74 dB |
| bias_headroom_hi | schematic | charter_lna_schematic.toml | at least 0.3 V | 0.7353 V | 0.5436 V | 0.6092 V | 0.9733 V | 0.5817 V |
| bias_headroom_lo | schematic | charter_lna_schematic.toml | at least 0.3 V | 0.7353 V | 0.5436 V | 0.6092 V | 0.9733 V | 0.5817 V |
| codes_dm_step | schematic | charter_lna_schematic.toml | at most 3 % | 2.402 % | 2.412 % | 2.429 % | 2.387 % | 2.405 % |
| codes_dm_down | schematic | charter_lna_schematic.toml | at least 30 % | 37.89 % | 37.96 % | 38.47 % | 37.63 % | 37.46 % |
| codes_dm_up | schematic | charter_lna_schematic.toml | at least 30 % | 34.71 % | 34.41 % | 35.46 % | 34.5 % | 32.97 % |
| codes_dm_monotonic | schematic | charter_lna_schematic.toml | at least 1 | 1 | 1 | 1 | 1 | 1 |
| codes_dp_step | schematic | charter_lna_schematic.toml | at most 5 % | 3.825 % | 3.053 % | 3.334 % | 4.135 % | 3.026 % |
| codes_dp_up | schematic | charter_lna_schematic.toml | at least 35 % | 59.06 % | 47.23 % | 51.54 % | 63.64 % | 47.46 % |
| codes_dp_down | schematic | charter_lna_schematic.toml | at least 35 % | 51.22 % | 41.09 % | 44.84 % | 54.29 % | 40 % |
| codes_dp_monotonic | schematic | charter_lna_schematic.toml | at least 1 | 1 | 1 | 1 | 1 | 1 |
| codes_itop | schematic | charter_lna_schematic.toml | at least 0.1 mA | 0.2318 mA | 0.2398 mA | 0.1781 mA | 0.2267 mA | 0.341 mA |
| codes_ipar_share | schematic | charter_lna_schematic.toml | at most 0.95 | 0.9391 | 0.9221 | 0.9237 | 0.9445 | 0.9211 |
| codes_out_level | schematic | charter_lna_schematic.toml | at most 0.6 V | 0.4068 V | 0.3562 V | 0.2886 V | 0.436 V | 0.4038 V |
| nf_hi_core | extracted | lna_core.toml | at most 4 dB | 2.381 dB | 3.196 dB | 2.248 dB | 1.798 dB | 2.623 dB |

The runs:
- charter_lna.toml: `signoff run signoff/charter_lna.toml` into build/signoff/charter_lna, signoff 1.6c, verdict OPEN, layout build/layout/lna_core.gds sha256 d646355576fc
- charter_lna_schematic.toml: `signoff run signoff/charter_lna_schematic.toml` into build/signoff/charter_lna_schematic, signoff 1.6c, verdict PASS
- lna_core.toml: `signoff run signoff/lna_core.toml` into build/signoff/lna_core, signoff 1.6c, verdict PASS, layout build/layout/lna_core.gds sha256 d646355576fc

The curves come from the same run of signoff/charter_lna.toml, extracted core, both modes (solid high, dashed low), at every corner. The settling times after power-up and after each MODE edge, on the extracted core at every corner, are in [settling.md](settling.md) from the same target.

![Gain into the mixer](gain.png)

![Noise figure](noise_figure.png)

![Input match](s11.png)
<!-- end of rows -->
