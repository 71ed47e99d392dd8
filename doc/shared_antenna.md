# Shared antenna

Written by `make antenna` from the antenna command bench (charter_lna/antenna.py) through signoff/charter_lna.toml,
run by `signoff sim signoff/charter_lna.toml antenna --corner CORNER --samples 0` at each corner, so lna_core and
bias_cgm are their extractions.

EN is low from the start. A transmitter that shares the antenna drives the antenna node with 1 V peak
at 868 MHz behind 25 ohm (+10 dBm into the 50 ohm antenna, the PA and the antenna in parallel), which
reaches RFIN and the pad fixture through the 4.7 nF board capacitor. That capacitor would take
microseconds or more to charge, so the bench searches RFIN's settled DC level instead: RFIN is held at a
trial level for the operating point and released at 1 ps, and false position moves the level until the
board capacitor's average current over 3 periods, after 4, is under 0.2 uA or the bracket is under 5 mV.
The read run starts from that level and reads the last 16 of 24 periods at a 5 ps bound. Where its
board_current_ua is still microamps, the trial runs were too short for the nodes inside the IP to settle,
the level found is not RFIN's settled level, and the record stays open in signoff/pending.

- rfin_off_v and idd_off_ua are RFIN's level and the supply current at the power-down operating point
  without the transmitter. The bench fails above 50 uA, which would mean a running bias.
- rfin_hold_v is the level found. rfin_drift_mv is the DC level of the window's second half less its
  first half, and board_current_ua the capacitor's remaining average current (1 uA moves RFIN 0.2 mV/us on 4.7 nF).
- esd_up (RFIN to VDD) and esd_down (VSS to RFIN) are each junction's conduction current without its
  capacitance's, forward positive, so a negative peak is reverse leakage.
- absorbed_mw is the average power into the antenna node from the source side, and harmonic2_dbm and
  harmonic3_dbm the power at twice and three times 868 MHz sent back into the 25 ohm source.
- idd_ua is the average supply current, the pad's diode to VDD included.
- The gate_drain and gate_source figures are the largest magnitude over the window and over every finger
  of M1 and M_bottom (gate at RFIN) and M_top (gate at node G), against the kit's 1.8 V device limit.
- no_conduction_dbm is the highest of +10, +6, +3, 0, -3, -6 and -10 dBm, tried from the top down, at
  which neither diode's forward peak exceeds 1 uA at its own settled level. search_runs counts the runs
  of every search.

Cells: lna_core extracted by Magic, bias_cgm extracted by Magic.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| rfin_off_v | 0.7416 | 0.7069 | 0.7338 | 0.7889 | 0.8629 |
| idd_off_ua | 0.5469 | 0.3921 | 0.2753 | 0.8825 | 3.33 |
| rfin_hold_v | 1.288 | 1.213 | 1.436 | 1.027 | 1.138 |
| rfin_dc_v | 1.288 | 1.213 | 1.436 | 1.027 | 1.138 |
| rfin_min_v | 0.3329 | 0.2543 | 0.4798 | 0.07511 | 0.184 |
| rfin_max_v | 2.232 | 2.159 | 2.38 | 1.966 | 2.08 |
| rfin_drift_mv | -0.009361 | -0.0179 | -0.01518 | -0.004002 | -0.005895 |
| esd_up_peak_ua | 0.01075 | 33.42 | 0.2049 | -1.384e-08 | 5.171 |
| esd_up_average_ua | 0.0008327 | 2.839 | 0.01399 | -9.529e-07 | 0.4392 |
| esd_down_peak_ua | -4.821e-07 | -6.344e-05 | -4.798e-07 | -7.512e-08 | -6.283e-05 |
| esd_down_average_ua | -1.438e-06 | -6.468e-05 | -1.436e-06 | -1.027e-06 | -6.455e-05 |
| board_current_ua | 3.399 | 5.135 | 4.727 | 1.739 | 2.327 |
| absorbed_mw | 0.5739 | 0.5014 | 0.5259 | 0.678 | 0.6153 |
| harmonic2_dbm | -24.58 | -23.25 | -26.98 | -19.93 | -22.45 |
| harmonic3_dbm | -28.51 | -28.83 | -30.25 | -27.18 | -28.21 |
| idd_ua | 0.5434 | -2.46 | 0.2627 | 0.8833 | 2.728 |
| m1_gate_drain_v | 2.231 | 2.159 | 2.38 | 1.966 | 2.08 |
| m1_gate_source_v | 2.232 | 2.159 | 2.38 | 1.966 | 2.08 |
| mbottom_gate_drain_v | 2.232 | 2.159 | 2.38 | 1.966 | 2.08 |
| mbottom_gate_source_v | 2.232 | 2.159 | 2.38 | 1.966 | 2.08 |
| mtop_gate_drain_v | 1.888 | 1.724 | 1.7 | 2.046 | 1.747 |
| mtop_gate_source_v | 0.09001 | 0.1107 | 0.08381 | 0.06616 | 0.1351 |
| no_conduction_dbm | 10 | 6 | 10 | 10 | 6 |
| search_runs | 5 | 17 | 12 | 4 | 8 |
