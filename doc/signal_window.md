# Signal window

The amplifier compresses near -20 dBm at tt and near -22 dBm at ss_cold, because three limits meet at about 32 mV at node A (the design review's D1): M_par's cascodes leave saturation as OX rises, M_bottom enters triode as OX falls, and M_top's class-A current runs out. We tried to move all three and recorded each attempt here. None both widened the window and held every binding and project row at every corner, so the landed design keeps the first version's bias levels. Two parts of the work did land:

- M_par's switched-half cascodes (MPCB, MDCB) now take their gates from VCPB instead of MODEB. MCPS passes VCP to VCPB in high mode, and MCPU lifts VCPB to VDD in low mode and in power-down. A small inverter on MODEB (MHP, MHN) drives both, so VCPB reaches a full VDD whenever MODE or EN is low. This mends D5, because the gates now share VCP's MIM decoupling instead of hanging on MODE's inverter.
- The bias bench prints I_bottom/I1 and I_par/I_MPL against their width ratios in both modes, the compression bench gives input P1dB at every corner (doc/compression.md), and signoff/charter_lna.toml holds the window's rows. The ratio rows and the P1dB row are open in signoff/pending.

## Results of the landed design

From `signoff run signoff/charter_lna.toml` on the capacitance-only extractions of lna_core and bias_cgm with the pad's ESD fixture, DM = DP = 16:

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| I_bottom/I1 against 571.2/139.2 and 285.6/139.2, worse mode (%) | 0.87 | 2.80 | 1.50 | 1.87 | 1.62 |
| I_par/I_MPL against 240/102 and 120/102, worse mode (%) | 1.62 | 2.11 | 2.89 | 1.35 | 1.13 |

The transistors' input P1dB at 868 MHz in high mode from the model bench's one-tone sweep is -20.13 dBm at tt, against the row's -17 dBm. doc/compression.md gives both modes at every corner.

## Attempts

Each attempt below changed the circuit. Figures marked extracted come from `signoff run signoff/charter_lna.toml` (and `signoff/charter_lna_schematic.toml` for the codes rows) on a drawn build of that attempt. Figures marked scratch come from operating-point, .ac, .noise and one-tone transient runs of edited copies of the schematic netlist in the benches' fixtures, with a deck written for this search and not kept in the project; the one-tone runs use the model bench's grid (64 points a period, 10 periods settled, 6 read) with a noiseless source.

| Attempt | Change | What it gave | Why it did not land |
|---|---|---|---|
| 1 | VCP from a 1/102 copy of M1's load into 21 kohm (0.40 V at tt), RS 28 um so OX sits near 0.50 V, and MPLC (105/0.35 um, gate VCP) under MPL so that MPL's drain sits at PA's level | P1dB -17.06 dBm at tt (scratch). Ratio rows 0.77% and 0.87% at tt, but I_par 2.4%, 1.5% and 3.8% high at ss_hot, ss_cold and ff_hot (extracted) | s11_lo fell to -7.53 dB at ss_hot (extracted), against -8.64 dB before. MPL sits in triode at 1.62 V (0.38 V across it), so I1 fell 18% at ss_hot (scratch) |
| 2 | Attempt 1 without MPLC, RS 33 um | Every other binding row met at every corner (extracted), NF 0.07 dB worse at ss_hot, IIP3 from the model -7.43 dBm. P1dB -17.40 dBm at tt (extracted), -20.1 dBm at ss_hot (scratch) | I_par fell 8% (ff_cold) to 23% (ff_hot) short of its width ratio, so I_top rose to 2.76 mA at ff_hot, and codes_dp_up and codes_dp_down fell to 17.9% and 12.4% there (at least 35%, four corners missed). With EN low, VCP at VSS left the cascodes on, and power_down_corners read 6.7 uA at ff_hot |
| 3 | Attempt 1 with VCP from two diode-connected lvt pfets in series from VDD into 21 kohm, so PA sits one pfet drop below VDD at every supply (VCP 0.37 V at tt, 0.28 V at ss_hot), MDM 5.5 um to hold I1, MCPP and MCPE to lift VCP to VDD and open its resistor in power-down | NF better than before (nf_hi 3.12 dB at ss_hot, extracted). Scratch P1dB -17.31, -17.79 and -17.40 dBm at tt, ss_hot and ss_cold | s11_lo -7.62 dB at ss_hot (extracted) |
| 4 | Attempt 3 with Rf 1.6 um instead of 1.9 um | s11_lo -8.26 dB at ss_hot, gain_lo 16.98 dB, nf_hi 3.16 dB (extracted). Ratio rows met at tt (0.97%, 0.74%) | codes_dm_up 18.9% at ff_hot and below 30% at a second corner, codes_dm_down 29.3%, codes_ipar_share 0.952 at ff_cold (schematic). At DM 31 and 1.62 V, MPLC's Vgs lifts PL to 1.25 V and MPL enters triode, so I1 rises 19% instead of 33% from DM 16 to 31 (scratch op at ff_hot) |
| 5 | M_top degenerated with 40 ohm, 1.5 times as wide, and M_par narrowed to 100 um a half, so I_top rises to 1.4 mA at the same gm | P1dB -18.26 dBm at tt (scratch), against -17.62 dBm with OX at the same 0.55 V and no degeneration | a larger, degenerated M_top did not widen the window. Moving OX itself did, so the lower end, where M_bottom enters triode, sets the compression here |

Smaller runs on the extractions of attempts 1 and 3 at ss_hot in low mode, each an edit of the extracted netlist read at 960 MHz, show where MPLC's S11 goes:
- taking MPLC out of attempt 1 and joining PL to B gave -8.80 dB against -7.49 dB, and 5 pF more on VCP gained 0.05 dB;
- on attempt 3, zeroing MPLC's drain junction on B gained 0.30 dB, and four DM codes more (about 12% more I1) 0.31 dB;
- a resistor across MPLC made it worse (1 kohm gave -7.01 dB against -7.51 dB), so node B's resistance is not the lever.

## What the next attempt has to solve

- At 1.62 V, node B sits near 0.8 V, so MPL and a cascode under it share about 0.8 V. Any cascode that makes I_par follow I_MPL must fit there at DM 31, or I1's trim range is lost.
- Without that cascode, I_par/I_MPL carries M_par's drain level against node B (0.3 to 0.4 V apart once VCP is raised), and the L = 0.5 um pfets turn that into 8 to 23% of I_par, which I_top multiplies about sixfold.
- S11 in low mode at ss_hot is the binding row that each attempt with MPLC missed. It reads -8.62 dB on the landed design, 0.62 dB inside its bound.
