# Gate resistance of M_bottom

The kit's nfet models carry no gate resistance, and Magic's extraction adds none, so no simulated noise figure includes it. We estimate it here and carry it as an adder to the noise figure in the datasheet.

## Why only M_bottom counts

The noise of a resistance in M1's gate reaches M1's drain as a current, exactly like M1's own channel noise, so the canceller removes it with the rest of M1's noise. The gate resistance of M_bottom is not cancelled. It adds a noise voltage in series with M_bottom's gate that reaches OUT through gm_bottom alone. M_top's gate resistance is divided by the gain from node A to node B and is negligible (below 0.01 in F).

With the signal gain from node A to OUT of gm_bottom·2Rf/(Rs + Rf)/Y_OUT at the cancelling condition, and node A at half the source voltage when matched, a gate resistance Rg of M_bottom adds

    dF = (Rg / Rs) · ((Rs + Rf) / Rf)^2

With Rf = 715 ohm and Rs = 50 ohm the factor (Rs + Rf)/Rf squared is 1.145.

## Rg of the drawn device

Each finger of M_bottom is 7.14 um wide and 0.18 um long, so 39.7 squares of gate poly. The kit's poly sheet resistance is 48.2 ohm/sq at the typical corner and 55.6 ohm/sq at the high-resistance corner. A finger contacted at one end presents a third of its resistance to a distributed channel, and one contacted at both ends a twelfth. The drawn core contacts every gate finger of M1 and M_bottom at both ends.

| Case | Fingers in parallel | Rg, typical | Rg, high R | dF, typical | dF, high R |
|---|---|---|---|---|---|
| High mode, both ends contacted | 80 | 1.99 ohm | 2.30 ohm | 0.046 | 0.053 |
| Low mode, both ends contacted | 40 | 3.98 ohm | 4.60 ohm | 0.091 | 0.105 |
| High mode, one end contacted (for comparison) | 80 | 7.97 ohm | 9.19 ohm | 0.182 | 0.210 |

## Adder to the noise figure

The adder in dB depends on the noise factor that it adds to. We take the simulated figures of the schematic at DP = 16 (`signoff sim signoff/charter_lna.toml noise_hi` and `noise_lo`).

| Case | Simulated NF | F | dF | Adder |
|---|---|---|---|---|
| High mode, tt, worst over the band | 2.40 dB | 1.74 | 0.046 | 0.11 dB |
| High mode, ss_hot, worst over the band | 3.20 dB | 2.09 | 0.053 | 0.11 dB |
| Low mode, ss_hot, 868 MHz | 4.29 dB | 2.69 | 0.105 | 0.17 dB |

The contacts at both ends bring the adder from about 0.4 dB to about 0.1 dB in high mode. The rows keep their margin with it: the worst high-mode figure at ss_hot becomes about 3.3 dB against 4.0 dB.
