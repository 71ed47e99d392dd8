# charter-lna datasheet

charter-lna is the low-noise amplifier of a SKY130 microcontroller's sub-GHz radio. It takes 300 to 960 MHz from a 50 ohm antenna port and drives the radio's passive quadrature mixer, from one 1.62 to 1.98 V supply over -40 to 85 C. MODE selects high performance or low power, EN powers the IP down, and two 5-bit codes trim the bias. The IP is delivered as one macro, charter_lna, drawn in Magic from the core lna_core and its bias reference bias_cgm, with a LEF abstract.

The amplifier is a noise canceller. M1, a common-source stage with the shunt feedback resistor Rf, sets the input resistance near 1/gm1. M1's channel noise appears at node A and, amplified and inverted, at M1's drain. M_bottom senses node A and the follower M_top takes M1's drain through a high-pass, so this noise reaches OUT twice in opposite phases and cancels when gm_bottom/gm_top = 1 + Rf/Rs, while the signal adds. A cascoded PMOS source M_par carries most of M_bottom's current, so M_top runs at the small transconductance that this ratio asks for.

Every figure here names the run that made it and says whether it comes from the extracted layout (lna_core and bias_cgm each from its layout's extraction, or the whole macro from its own), from the schematic, or from the behavioural model.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | |
| VSS | supply | 0 V | |
| RFIN | input | DC 0.80 to 0.83 V, set inside; held by the keeper in power-down | antenna port, 50 ohm, through an external series capacitor of 1 to 4.7 nF |
| OUT | output | DC 0.24 to 0.36 V; 0 V in power-down | into the mixer's coupling capacitor |
| EN | input | CMOS | 1 runs, 0 powers down whatever MODE says |
| MODE | input | CMOS | 1 high performance, 0 low power |
| DM4 to DM0 | input | CMOS | matching-stage current, nominal code 16 |
| DP4 to DP0 | input | CMOS | cancelling-ratio trim, nominal code 16 |

The control pins are static levels from the radio's register bank. The IP holds no logic and no state. MODE's and EN's inverters are transistor pairs inside lna_core, and bias_cgm has its own pair for EN.

The macro is 273.0 x 172.3 um (47,052 um2, from `signoff run signoff/charter_lna_macro.toml` and the LEF that `make layout` writes). RFIN is on its left edge and OUT on its right, VDD runs along the top edge and VSS along the bottom, and EN, MODE and the code pins stand on the top edge at its left, all on metal3 but the supplies, which are metal2 over metal1. doc/layout.md gives each pin's place.

## Power-down

With EN low every branch is opened at its reference. bias_cgm's PMOS gate line is pulled to VDD and its NMOS gate line to VSS, and a switch opens its start-up's discharge path, so the start-up does not fight the pull-up. In the core the PMOS gate lines VGP and VGPD go to VDD, the bias lines VCAS and VGT to VSS, and M_par's cascode gates (VCP, and VCPB for the switched half) to VDD, so every PMOS stack on OX is off twice. The DACs take their reference from bias_cgm and go dark with it.

RFIN keeps its level in power-down, so the board capacitor keeps its charge and a transmitter that shares the antenna does not find RFIN at 0 V. A keeper in core_mirrors, a 1/8 um nfet diode fed by about 0.5 uA from two long pfets, holds node B through a 53 kohm resistor, and through Rf it holds RFIN. Its level is a low-current replica of M1's Vgs, so it tracks the running level only roughly. 2 ms after EN falls RFIN is 32 to 98 mV from its running level at the five corners (table below) and within 142 mV at every crossing of doc/crossings.md, 132 mV at ff, 85 C, 1.98 V, where MPL's leakage into node B lifts the keeper most. M1 and M_bottom are then on, so M_bottom holds OX and OUT at VSS, and a 10/0.15 um switch holds M_top's gate at VSS.

EN rising brings the IP back as a supply ramp does. The start-up kicks the bias loop again and the RC gate filters charge, which sets the wake-up time.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Supply current with EN low, 1 to 2 ms after EN falls (uA) | 1 at tt, 5 | 0.55 | 0.39 | 0.28 | 0.88 | 3.33 |
| RFIN 2 ms after EN falls, against its running level (mV) | 200 | 72 | 98 | 97 | 32 | 49 |
| Wake-up: every branch current within 2% of its final value, after EN rises (us) | 5 | 4.06 | 4.86 | 4.80 | 3.31 | 3.65 |
| Gain at 868 MHz 5 us after EN rises, against EN high throughout (dB) | 1 | 0.003 | 0.012 | 0.017 | 0.0002 | 0.001 |
| Bias current 20 us after EN rises (uA) | 5 | 20.1 | 19.1 | 13.3 | 20.4 | 30.1 |

These come from the power_down and wakeup benches of `signoff run signoff/charter_lna.toml`, with lna_core and bias_cgm each simulated from its extraction. The power-down figures read 1 to 2 ms after EN falls. In the wake-up bench the IP runs for 50 us after the supply ramp, EN is low for 2 ms, and the board capacitor is 4.7 nF, the largest this datasheet allows.

The board capacitor sets the longest part of the wake-up. After EN rises it must settle to within about 0.2 mV of RFIN's running level, because I_top = I_bottom - I_par turns each 0.2 mV there into 2% of I_top, and it does so with the input's own time constant, C (50 ohm + Rin). With 10 nF the wake-up took 6.4 us at tt on the schematic, so 4.7 nF is the largest capacitor for which the wake-up rows hold (doc/failure_wakeup_board_capacitor.md).

## Modes

MODE switches M_bottom, M_top and M_par between full and half width together. The DC levels and the cancelling ratio stay put, so only the noise figure and the supply current move. The matching stage does not switch, so S11 is nearly the same in both modes.

| Figure at tt, extracted layouts | MODE = 1, high | MODE = 0, low | Run |
|---|---|---|---|
| Supply current | 9.12 mA | 5.62 mA | model bench's bias point, `signoff run signoff/charter_lna.toml` |
| Supply power at 1.8 V | 16.4 mW | 10.1 mW | power bench, `signoff run signoff/charter_lna.toml` |
| Gain into the mixer at 868 MHz | 19.8 dB | 18.9 dB | ac_hi, ac_lo, same run |
| Noise figure at 868 MHz | 2.37 dB | 3.41 dB | noise_hi, noise_lo, same run |
| Input P1dB at 868 MHz | -20.1 dBm | -20.3 dBm | model bench, transistors' one-tone sweep, same run |

Over the corners the supply current in high mode runs from 5.65 mA (ss_cold) to 12.92 mA (ff_hot), and in low mode from 3.49 to 7.99 mA (settling bench, extracted layouts, doc/settling.md).

## Trim codes

Both codes go through current DACs of 2/8 um nfet_01v8 units. Each DAC gives (24 + code) units, so no code gives zero current. The DP DAC takes its reference from the DM current, so DP sets a ratio at every DM code.

| Pin | Sets | Direction | Range from code 16 | Step |
|---|---|---|---|---|
| DM4 to DM0 | M1's current, and with it every current of the amplifier | rises with the code | -37 to -38% at code 0, +33 to +35% at code 31 | 2.4% or less |
| DP4 to DP0 | M_par's share of I_bottom, so I_top | I_top falls as the code rises | +47 to +64% at code 0, -40 to -54% at code 31 | 4.2% or less |

These ranges span the five corners of `signoff run signoff/charter_lna_schematic.toml` (codes bench, both modes, schematic). Over every code of either pin I_par stays at or below 0.945 of I_bottom and I_top at or above 0.18 mA, so no code leaves the amplifier dead. doc/code_sweep.md lists I_top and OUT's level against each code at tt and ss_cold. The nominal code 16 is where the noise figure sits within 0.02 dB of its best over DP (doc/dp_noise.md).

## Application circuit

```
                    board                        |  charter-lna                     radio
  antenna  50 ohm --| 1 to 4.7 nF |--+-- pad --- RFIN --|--> lna_core --> OUT --|-- 2 pF --> mixer switches
  network                            |                  |        ^   ^          |            (4 phases of LO)
                              ESD diodes, 0.39 pF       |  bias_cgm  EN, MODE, DM, DP
```

- RFIN is DC-coupled to M1's gate, which the feedback resistor biases one Vgs above VSS. A series capacitor of 1 to 4.7 nF must sit between the antenna network and RFIN. A smaller one leaves part of M1's noise uncancelled at 300 MHz, and a larger one slows the wake-up past 5 us (Power-down, above).
- The benches load RFIN with the radio's pad ring: the kit's ESD diode variants to VDD (sky130_fd_pr__diode_pd2nw_05v5_esd) and to VSS (sky130_fd_pr__diode_pw2nd_05v5_esd), each a stripe of 100 um perimeter and 36 um2, and the pad metal as 0.3 pF of MIM. The fixture reads 0.39 pF at RFIN's level at tt.
- Every S11 row holds at every corner with up to 0.5 pF of pad metal, about 0.6 pF of pad in all at tt, and s11_lo at ss_hot misses with 0.6 pF of metal (`make pad-sweep`, extracted layouts, doc/pad_sweep.md).
- A transmitter that shares the antenna with no switch reaches RFIN while the IP is powered down. With +10 dBm at 868 MHz into the antenna (1 V peak behind 25 ohm, the PA and the antenna in parallel), RFIN keeps the keeper's level, no ESD diode conducts and the supply current stays at its power-down value, at every corner and at ff, 85 C, 1.98 V. The largest transmitter level at which no diode conducts is +10 dBm, set by ss_hot and ff_hot, and +12 dBm at the other corners. The gates on RFIN (M1 and M_bottom) see at most 1.89 V, at ff, 85 C, 1.98 V, within the 1.95 V for which the kit models its 1.8 V devices. M_top's gate is held at VSS with its drain at VDD, so the supply itself lies across its oxide, and the transmitter adds G's swing of up to 0.14 V to it. The port sends the second harmonic back at -18.4 to -20.3 dBm into the PA and the antenna together, about 29 dB below the carrier, so the transmitter's harmonic filter must sit between this junction and the antenna. (`make antenna`, lna_core and bias_cgm extracted, doc/shared_antenna.md.)
- OUT drives the mixer through the mixer's own 2 pF coupling capacitor, and each switch sees 500 ohm of baseband load. The gain in this datasheet is measured into that load, from RFIN to OUT.
- MODE may change while the radio is idle. The amplifier's currents settle within 1.12 us of a MODE edge at every corner (below).
- EN may fall at any time. After it rises the radio must wait 5 us before it trusts the amplifier's gain.

## Performance at the typical corner

From `signoff run signoff/charter_lna.toml` (lna_core and bias_cgm each from its extraction, tt, DM = DP = 16, EN high) unless a line says otherwise.

| Figure | High mode | Low mode |
|---|---|---|
| Gain into the mixer, least from 300 to 960 MHz | 19.53 dB | 18.54 dB |
| -3 dB band, from the peak near 35 MHz | 2.0 to 947 MHz | 2.0 to 668 MHz |
| Noise figure at 300, 868 and 960 MHz | 2.32, 2.37, 2.42 dB | 3.48, 3.41, 3.45 dB |
| S11, worst from 300 to 960 MHz | -12.5 dB | -12.3 dB |
| Least Rollett K, 10 MHz to 10 GHz | 2.21 | 2.03 |
| Input P1dB at 868 MHz, extracted transistors | -20.1 dBm | -20.3 dBm |
| Input P1dB at 868 MHz, model | -20.0 dBm | -20.1 dBm |
| IIP3 from two tones at 868 and 869 MHz, -30 dBm each, model | -10.34 dBm | -10.39 dBm |
| IIP3, the same two tones on the extracted transistors (`make iip3`, before the antenna port) | -9.4 dBm | not run |

The gain falls by about 3 dB from its peak near 35 MHz to the top of the band, so in low mode the -3 dB edge lies inside the band while the gain there still exceeds 17 dB at every corner. The power levels are the power available from the 50 ohm source.

`make sp MODE=hi` and `make sp MODE=lo` write the two-port at tt, from the extracted layouts with the pad at port 1 and the mixer beside port 2, as Touchstone files build/sim/charter_lna_hi_tt.s2p and build/sim/charter_lna_lo_tt.s2p, whose header names the mode, corner, codes and view. They are built, not kept in the repository. Port 2 is 50 ohm through a DC block beside the mixer fixture, so S21 (s21_868_db, 12.7 dB in high mode at tt) is the gain into that 50 ohm, not the gain into the mixer.

## Settling

After the supply ramps from 0 V in 10 us, after each MODE edge and after each EN edge, the settling bench waits until the supply current stays within 1% of its final value and OUT's DC level within 10 mV of its own (`make datasheet`, lna_core and bias_cgm extracted, doc/settling.md). These figures come from the design before the antenna port and the keeper, with a 1 nF board capacitor and a linear pad, and were not run again. The wake-up rows in Power-down above are from the present design. In power-down OUT drifts on leakage, so after EN falls only the supply current is judged, within 1% of the running current.

| Event | tt | Worst over the five corners |
|---|---|---|
| End of the supply ramp | 0.81 us | 2.67 us (ss_cold) |
| MODE from 1 to 0 | 0.98 us | 1.10 us (ss_hot) |
| MODE from 0 to 1 | 0.99 us | 1.12 us (ss_hot) |
| EN from 1 to 0 | 0.07 us | 0.08 us (ss_hot) |
| EN from 0 to 1 | 3.18 us | 4.02 us (ss_hot) |

After a MODE edge OUT settles within 0.13 us, and the slower part is the supply current. After EN rises the RC gate filters set the time. The wakeup bench of the sign-off run, which follows every branch current to 2% instead, gives 3.42 us at tt and 4.26 us at ss_cold (Power-down, above).

## Bias point over corners

From the bias_hi bench of `signoff run signoff/charter_lna_schematic.toml` (schematic), high mode, DM = DP = 16, and the -3 dB band from the ac_hi bench of `signoff run signoff/charter_lna.toml` (lna_core and bias_cgm extracted).

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| I_bottom (mA) | 7.04 | 6.33 | 4.38 | 7.63 | 9.94 |
| I_bottom/I1 (width ratio 4.10) | 4.07 | 3.99 | 4.05 | 4.18 | 4.05 |
| I_top (mA) | 0.92 | 0.88 | 0.64 | 0.97 | 1.36 |
| OUT (V) | 0.34 | 0.30 | 0.24 | 0.37 | 0.34 |
| OUT less M1's drain (mV) | -6 | -34 | -13 | +30 | -10 |
| VDD less M_top's gate (V) | 0.74 | 0.54 | 0.61 | 0.97 | 0.58 |
| Supply current (mA) | 9.13 | 8.24 | 5.70 | 9.84 | 12.90 |
| -3 dB band, high mode (MHz) | 2.0 to 953 | 1.6 to 848 | 1.7 to 875 | 2.6 to 1214 | 2.3 to 1170 |

The constant-gm bias gives 13.3 uA at ss_cold against 20 uA at tt, so every current is lower there, while the transconductances, and with them the match and the gain, stay close to their typical values. At ff_hot the low resistors raise every current by about 40%. There I_bottom reads 0.5% lower than on the schematic before the power-down switches were added (9.99 mA). We have not traced this. An estimate points at the off pfet switches on VGP and VGPD: a 1/0.15 um pfet leaks about 8 nA at ff_hot, which through the 190 kohm gate filter shifts VGP by about 1.5 mV.

## Mismatch

Over 30 fixed seeds at tt, with lna_core and bias_cgm extracted (`signoff sim signoff/charter_lna.toml bias --corner tt --samples 30`, on the design before the antenna port), I_top has a sigma of 0.107 mA (12% of its nominal 0.92 mA) and ranges from 0.68 to 1.09 mA. The spread comes mostly from M1 against M_bottom, whose current ratio has a sigma of 1.1%. The noise figure at 868 MHz ranges from 2.32 to 2.45 dB over the 30 seeds of the sign-off run, so the cancelling is not sensitive to this spread. At DP = 31 the worst seed takes I_par to 0.970 of I_bottom, above the 0.95 that the codes rows hold at the nominal devices, and I_top stays above 0.21 mA there.

## Noise not simulated

The kit's transistor models have no gate resistance, and the extraction adds none. doc/gate_resistance.md estimates the noise of M_bottom's gate at 0.11 dB more noise figure in high mode and 0.17 dB in low mode at ss_hot, with every gate finger contacted at both ends. The simulated figures do not include it.

## Behavioural model

model/charter_lna.va is the view for system simulation. `make model` compiles it with OpenVAF into build/model/charter_lna.osdi, which ngspice loads with `pre_osdi`. The module charter_lna_model has the pins VDD, VSS, RFIN, OUT, EN and MODE, and its equations are these:
- RFIN sinks (V - vin_dc)/rin + cin dV/dt, so it sits at vin_dc, the pin's bias level.
- The input voltage less vin_dc passes a cubic term, v + c3 v^3, which holds its peak beyond the turning point.
- A pole pair, gain / (1 + s/(q w0) + s^2/w0^2), takes it to OUT, which sits at vout_dc.
- VDD draws idd.
- Each parameter has a high-mode and a low-mode value, blended by a smooth step of MODE at half the supply.
- A smooth step of EN at half the supply scales the gain and idd to zero, and VDD then draws idd_off (0.55 uA by default, the power_down bench's figure at tt, not fitted).

The model bench of `signoff run signoff/charter_lna.toml` fits the model to the extracted lna_core and bias_cgm at tt. The gain's magnitude from 100 MHz to 3 GHz gives gain, f0 and q. The input admittance at 868 MHz, less the pad's, gives rin and cin, and RFIN's level at the bias point gives vin_dc (0.81 V). A one-tone sweep at 868 MHz gives c3 from the points within 1 dB of the small-signal gain. The fitted card is written to build/signoff/charter_lna/spec/model/tt/charter_lna_fit.lib. The table gives the card of the clean-clone run behind the rows below. It models the IP at DM = DP = 16, and it carries no noise.

| Parameter | High mode | Low mode |
|---|---|---|
| gain | -12.30 | -11.34 |
| f0 | 2279 MHz | 2545 MHz |
| q | 0.418 | 0.364 |
| c3 | -145 /V^2 | -119 /V^2 |
| rin | 50.7 ohm | 61.3 ohm |
| cin | 1.24 pF | 0.58 pF |
| idd | 9.12 mA | 5.62 mA |

In the same fixtures the model's gain at 868 MHz is within 0.03 dB of the extracted transistors in both modes, and its P1dB within 0.2 dB. Its IM3 against the transistors' (doc/iip3.md) was measured on the design before the antenna port. Past P1dB it compresses harder than the transistors. At -30 dBm a tone its IM3 is 2.0 dB above the transistors', so its IIP3 is about 1 dB pessimistic (doc/iip3.md). The cubic term is fitted from compression rather than from two tones, because a two-tone run on the transistors takes 9 minutes.

## Figures at every corner

<!-- rows: written by make datasheet from the last sign-off run -->
Written by `make datasheet` from the last `signoff run` of each configuration listed below the table. The source column says what the row's bench simulated:
- extracted: the drawn cells that the bench holds (lna_core and bias_cgm, or the macro charter_lna), each from its layout's extraction
- schematic: every cell from its schematic
- model: the behavioural model

An empty cell is a corner that the row does not cover. A figure that the run did not produce reads not run.

| Row | Source | Configuration | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| nf_hi | extracted | charter_lna.toml | at most 4 dB | 2.415 dB | 3.245 dB | 2.285 dB | 1.803 dB | 2.657 dB |
| gain_hi | extracted | charter_lna.toml | at least 14 dB | 19.53 dB | 17.88 dB | 18.06 dB | 20.1 dB | 18.37 dB |
| s11_hi | extracted | charter_lna.toml | at most -8 dB | -12.48 dB | -9.562 dB | -9.795 dB | -14.1 dB | -11.72 dB |
| s11_lo | extracted | charter_lna.toml | at most -8 dB | -12.27 dB | -8.618 dB | -8.873 dB | -16.95 dB | -12.39 dB |
| nf_lo | extracted | charter_lna.toml | at most 6 dB | 3.414 dB | 4.345 dB | 3.111 dB | 2.567 dB | 3.832 dB |
| nf_hi_mismatch | extracted | charter_lna.toml | at most 3.5 dB | 2.431 dB, worst of 30 samples |  |  |  |  |
| power_hi | extracted | charter_lna.toml | at most 22 mW | 16.42 mW |  |  |  |  |
| iip3 (stretch) | model | charter_lna.toml | at least -10 dBm | -10.34 dBm (missed) |  |  |  |  |
| nf_hi_typical (stretch) | extracted | charter_lna.toml | at most 3 dB | 2.415 dB |  |  |  |  |
| function_typical | extracted | charter_lna.toml | at least 14 dB | 19.7 dB |  |  |  |  |
| function | extracted | charter_lna.toml | at least 14 dB | 19.7 dB | 17.71 dB | 17.86 dB | 20.27 dB | 18.53 dB |
| stability_hi | extracted | charter_lna.toml | at least 1 | 2.209 | 2.357 | 2.26 | 2.145 | 2.341 |
| stability_lo | extracted | charter_lna.toml | at least 1 | 2.027 | 2.141 | 2.082 | 2.013 | 2.179 |
| startup | extracted | charter_lna.toml | at least 5 uA | 20.15 uA | 19.13 uA | 13.34 uA | 20.45 uA | 30.06 uA |
| model_agreement | model | charter_lna.toml | at most 0.5 dB | 0.02408 dB |  |  |  |  |
| gain_lo | extracted | charter_lna.toml | at least 14 dB | 18.54 dB | 16.97 dB | 17.06 dB | 19.13 dB | 17.6 dB |
| model_gain_hi | model | charter_lna.toml | at least 14 dB | 19.85 dB |  |  |  |  |
| model_current_hi | model | charter_lna.toml | at most 12.2 mA | 9.12 mA |  |  |  |  |
| power_down | extracted | charter_lna.toml | at most 1 uA | 0.5476 uA |  |  |  |  |
| power_down_corners | extracted | charter_lna.toml | at most 5 uA | 0.5476 uA | 0.3935 uA | 0.276 uA | 0.8831 uA | 3.357 uA |
| power_down_rfin | extracted | charter_lna.toml | at most 200 mV | 72.15 mV | 97.52 mV | 97.49 mV | 31.68 mV | 49.2 mV |
| wakeup_settle | extracted | charter_lna.toml | at most 5 us | 4.058 us | 4.861 us | 4.803 us | 3.31 us | 3.651 us |
| wakeup_gain | extracted | charter_lna.toml | at most 1 dB | 0.002666 dB | 0.01176 dB | 0.01713 dB | 0.0002157 dB | 0.001053 dB |
| wakeup_bias | extracted | charter_lna.toml | at least 5 uA | 20.15 uA | 19.13 uA | 13.34 uA | 20.45 uA | 30.06 uA |
| bias_ratio_bottom | extracted | charter_lna.toml | at most 1 % | 0.8692 % | 2.804 % (missed) | 1.505 % (missed) | 1.87 % (missed) | 1.624 % (missed) |
| bias_ratio_par | extracted | charter_lna.toml | at most 1 % | 1.624 % (missed) | 2.111 % (missed) | 2.886 % (missed) | 1.346 % (missed) | 1.131 % (missed) |
| p1db_hi | model | charter_lna.toml | at least -17 dBm | -20.13 dBm (missed) |  |  |  |  |
| gain_hi_margin | extracted | charter_lna.toml | at least 15.5 dB | 19.53 dB | 17.88 dB | 18.06 dB | 20.1 dB | 18.37 dB |
| gain_lo_margin | extracted | charter_lna.toml | at least 15.5 dB | 18.54 dB | 16.97 dB | 17.06 dB | 19.13 dB | 17.6 dB |
| bias_headroom_hi | schematic | charter_lna_schematic.toml | at least 0.3 V | 0.7353 V | 0.5436 V | 0.6092 V | 0.9733 V | 0.5831 V |
| bias_headroom_lo | schematic | charter_lna_schematic.toml | at least 0.3 V | 0.7353 V | 0.5436 V | 0.6092 V | 0.9733 V | 0.5831 V |
| codes_dm_step | schematic | charter_lna_schematic.toml | at most 3 % | 2.402 % | 2.412 % | 2.429 % | 2.386 % | 2.405 % |
| codes_dm_down | schematic | charter_lna_schematic.toml | at least 30 % | 37.89 % | 37.96 % | 38.47 % | 37.62 % | 37.44 % |
| codes_dm_up | schematic | charter_lna_schematic.toml | at least 30 % | 34.71 % | 34.41 % | 35.46 % | 34.5 % | 32.95 % |
| codes_dm_monotonic | schematic | charter_lna_schematic.toml | at least 1 | 1 | 1 | 1 | 1 | 1 |
| codes_dp_step | schematic | charter_lna_schematic.toml | at most 5 % | 3.829 % | 3.056 % | 3.34 % | 4.138 % | 3.021 % |
| codes_dp_up | schematic | charter_lna_schematic.toml | at least 35 % | 59.12 % | 47.27 % | 51.63 % | 63.67 % | 47.38 % |
| codes_dp_down | schematic | charter_lna_schematic.toml | at least 35 % | 51.26 % | 41.12 % | 44.9 % | 54.31 % | 39.97 % |
| codes_dp_monotonic | schematic | charter_lna_schematic.toml | at least 1 | 1 | 1 | 1 | 1 | 1 |
| codes_itop | schematic | charter_lna_schematic.toml | at least 0.1 mA | 0.2314 mA | 0.2394 mA | 0.1777 mA | 0.2265 mA | 0.3399 mA |
| codes_ipar_share | schematic | charter_lna_schematic.toml | at most 0.95 | 0.9392 | 0.9222 | 0.9239 | 0.9445 | 0.9209 |
| codes_out_level | schematic | charter_lna_schematic.toml | at most 0.6 V | 0.4069 V | 0.3563 V | 0.2887 V | 0.436 V | 0.4029 V |
| nf_hi_core | extracted | lna_core.toml | at most 4 dB | 2.416 dB | 3.247 dB | 2.286 dB | 1.804 dB | 2.658 dB |
| startup_bias | extracted | bias_cgm.toml | at least 5 uA | 20.15 uA | 19.13 uA | 13.34 uA | 20.45 uA | 30.06 uA |
| function_macro | extracted | charter_lna_macro.toml | at least 14 dB | 19.69 dB | 17.72 dB | 17.87 dB | 20.26 dB | 18.52 dB |

The runs:
- charter_lna.toml: `signoff run signoff/charter_lna.toml` into build/signoff/charter_lna, signoff 1.6c, verdict OPEN, layout build/layout/bias_cgm.gds sha256 92854528a746, build/layout/lna_core.gds sha256 d6c370b361af
- charter_lna_schematic.toml: `signoff run signoff/charter_lna_schematic.toml` into build/signoff/charter_lna_schematic, signoff 1.6c, verdict PASS
- lna_core.toml: `signoff run signoff/lna_core.toml` into build/signoff/lna_core, signoff 1.6c, verdict PASS, layout build/layout/lna_core.gds sha256 d6c370b361af
- bias_cgm.toml: `signoff run signoff/bias_cgm.toml` into build/signoff/bias_cgm, signoff 1.6c, verdict PASS, layout build/layout/bias_cgm.gds sha256 92854528a746
- charter_lna_macro.toml: `signoff run signoff/charter_lna_macro.toml` into build/signoff/charter_lna_macro, signoff 1.6c, verdict PASS, layout build/layout/charter_lna.gds sha256 afcef401e1dc

The first three curves come from the same run of signoff/charter_lna.toml, extracted layouts, both modes (solid high, dashed low), at every corner. The compression curves are the one-tone sweeps of that run's model bench at tt, on the model and on the extracted transistors. The IM3 curves are the model's two-tone sweep from `make iip3` ([iip3.md](iip3.md)), which `make datasheet` runs first. The settling times after power-up and after each MODE and EN edge, on the extracted layouts at every corner, are in [settling.md](settling.md) from the same target.

![Gain into the mixer](gain.png)

![Noise figure](noise_figure.png)

![Input match](s11.png)

![Compression at 868 MHz](compression.png)

![Two-tone intermodulation](im3.png)

![Layout of the macro charter_lna](layout.png)
<!-- end of rows -->

The rows and the three corner plots above were written by the datasheet and plots modules from the sign-off runs of a clean-clone run of .ci/run on this design, and the compression plot from that run's model bench. `make iip3` and the settling bench were not run again for it, so the IM3 plot and doc/settling.md are from the design before the antenna port and the keeper.
