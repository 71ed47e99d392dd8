# Shared antenna

Written by `make antenna` from the antenna command bench (charter_lna/antenna.py). It ran as
`signoff sim signoff/charter_lna.toml antenna --corner CORNER --samples 0` at each corner, and through
benches/crossings.toml at ff_hot_high_supply (ff, 85 C, 1.98 V), where the keeper's level and the
supply are highest. lna_core and bias_cgm are their extractions.

EN is low throughout. A transmitter that shares the antenna drives the antenna node at 868 MHz behind
25 ohm, the PA and the antenna in parallel, with 1 V peak for +10 dBm into the 50 ohm antenna. It
reaches RFIN and the pad fixture through the 4.7 nF board capacitor.

That capacitor is 0.04 ohm at 868 MHz, and its charge would take milliseconds to come to rest through
the keeper's path (1.2 ms for 4.7 nF on the 245 kohm of rfin_off_kohm at tt). Each RF run therefore
holds it as a DC source, and false position moves the source's voltage until the average current it
still gives RFIN, through RFIN's DC resistance with EN low, would move the level by less than 20 mV. A
run settles for 24 periods and reads the next 8 at a 5 ps bound. Averages are taken by the trapezoidal
rule on the simulator's own time points, which holds a DC current to nanoamperes under the port's
milliamperes of RF.

- rfin_off_v and idd_off_ua are RFIN's level and the supply current at the power-down operating point
  without the transmitter. The bench fails above 50 uA, which would mean a running bias. rfin_off_kohm
  is RFIN's DC resistance there, from 20 nA into RFIN either way.
- rfin_shift_mv is RFIN's DC level at +10 dBm less rfin_off_v, and board_current_ua the average current
  that this level still draws from the board capacitor. rfin_unsettled_mv is that current times
  rfin_off_kohm, how far the settled level may lie. rfin_min_v and rfin_max_v bound the swing.
- esd_up (RFIN to VDD) and esd_down (VSS to RFIN) are each junction's conduction current without its
  capacitance's, forward positive, so a negative figure is reverse leakage.
- absorbed_mw is the average power into the antenna node from the source side, and harmonic2_dbm and
  harmonic3_dbm the power at twice and three times 868 MHz sent back into the 25 ohm source.
- idd_ua is the average supply current, the pad's diode to VDD included.
- The gate_drain and gate_source figures are the largest magnitude over the window and over every finger
  of M1 and M_bottom (gate at RFIN) and M_top (gate at node G). The kit models its 1.8 V devices for gate
  and drain voltages up to 1.95 V (SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS FET).
  M_top's gate is held at VSS and its drain is VDD, so mtop_gate_drain_v holds the supply itself, which
  is 1.98 V at ff_cold and at ff_hot_high_supply.
- no_conduction_dbm is the highest of +16, +14, +12, +10, +6, +3, 0, -3, -6 and -10 dBm at which neither
  diode's forward peak exceeds 1 uA at that level's own settled DC level. The levels are tried upward
  from +10 dBm while no diode conducts, and downward otherwise. search_runs counts the RF runs.
- A run that ngspice stops with a too small time step, as the kit's diode model can when RFIN's negative
  peak turns near 0.1 V below VSS, is run again 10 and then 20 mV to either side
  (doc/failure_antenna_level_search.md). search_runs counts those runs too.

Cells: lna_core extracted by Magic, bias_cgm extracted by Magic.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | ff_hot_high_supply |
|---|---|---|---|---|---|---|
| rfin_off_v | 0.7416 | 0.7069 | 0.7338 | 0.7889 | 0.8629 | 0.9495 |
| rfin_off_kohm | 245.2 | 333.1 | 308.9 | 168.9 | 164.8 | 147.8 |
| idd_off_ua | 0.5469 | 0.3921 | 0.2753 | 0.8825 | 3.33 | 4.071 |
| rfin_shift_mv | -2.209e-05 | -0.0001913 | -0.0003357 | 0.0004223 | -0.001646 | -0.0008503 |
| rfin_unsettled_mv | 0.7897 | 7.972 | 2.658 | 1.393 | 14.12 | 6.584 |
| rfin_dc_v | 0.7416 | 0.7069 | 0.7338 | 0.7889 | 0.8629 | 0.9495 |
| rfin_min_v | -0.215 | -0.2529 | -0.2245 | -0.1628 | -0.09226 | -0.005221 |
| rfin_max_v | 1.686 | 1.654 | 1.679 | 1.728 | 1.806 | 1.892 |
| esd_up_peak_ua | -1.641e-07 | 0.0001149 | 5.938e-08 | -2.515e-07 | 0.007498 | -8.068e-05 |
| esd_up_average_ua | -1.11e-06 | -7.527e-05 | -8.862e-07 | -1.191e-06 | 0.0005519 | -9.194e-05 |
| esd_down_peak_ua | 9.291e-05 | 0.03596 | 2.77e-07 | 1.679e-07 | 0.0005779 | 8.884e-06 |
| esd_down_average_ua | 6.067e-06 | 0.002886 | -7.304e-07 | -7.886e-07 | -1.186e-05 | -5.853e-05 |
| board_current_ua | 0.003221 | 0.02393 | -0.008606 | -0.008246 | 0.08573 | 0.04456 |
| absorbed_mw | 0.5813 | 0.5038 | 0.5345 | 0.6826 | 0.6192 | 0.6269 |
| harmonic2_dbm | -18.83 | -19.21 | -18.43 | -18.49 | -19.62 | -20.34 |
| harmonic3_dbm | -41.22 | -47.7 | -58.55 | -36.4 | -31.46 | -29.29 |
| idd_ua | 0.5473 | 0.3912 | 0.276 | 0.8838 | 3.384 | 4.144 |
| m1_gate_drain_v | 1.686 | 1.654 | 1.679 | 1.728 | 1.806 | 1.892 |
| m1_gate_source_v | 1.686 | 1.654 | 1.679 | 1.728 | 1.806 | 1.892 |
| mbottom_gate_drain_v | 1.686 | 1.654 | 1.679 | 1.729 | 1.806 | 1.892 |
| mbottom_gate_source_v | 1.686 | 1.654 | 1.679 | 1.728 | 1.806 | 1.892 |
| mtop_gate_drain_v | 1.887 | 1.723 | 1.7 | 2.046 | 1.747 | 2.096 |
| mtop_gate_source_v | 0.09011 | 0.111 | 0.08404 | 0.08574 | 0.1353 | 0.1176 |
| no_conduction_dbm | 12 | 10 | 12 | 12 | 10 | 12 |
| search_runs | 9 | 5 | 7 | 5 | 3 | 9 |
