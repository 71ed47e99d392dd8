Design review of charter-lna
============================

The plan was reviewed before the circuits were drawn. The reviewers worked concrete cases through it at the worst corner and found the nine faults R1 to R9. A second reading of the plan and the specification gave the cases C1 and C2. The faults S1 to S3 were found while the first circuits were simulated. Each row names the run that covers it. The figures in this first table were updated for the drawn core. They come from ``signoff run signoff/charter_lna.toml``, where lna_core is its capacitance-only extraction and bias_cgm its schematic, unless the row says otherwise, and the README lists them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - With OUT held near node A, M_top's gate needs 1.87 V at tt and 2.0 V at ss_cold. OUT falls, I_bottom drops by a fifth, I_top collapses and the noise figure passes 4 dB.
     - blocker
     - OUT sits at M1's drain level (0.24 to 0.37 V over the corners). M_top is an nfet_01v8_lvt with its body tied to its source, so its gate sits 0.54 V below VDD at ss_hot, the tightest corner, and 0.61 V below at ss_cold.
     - bias_headroom_hi and bias_headroom_lo in ``signoff/charter_lna_schematic.toml``; gain_hi and nf_hi at every corner
   * - R2
     - The noise budget used a channel-noise factor of 2/3, where the kit gives about 1.9 at 868 MHz and 2.5 at 300 MHz, so the noise figure came to 4.8 dB at tt.
     - blocker
     - Rf about 715 ohm and about 7 mA in M_bottom. The noise figure is 2.34 dB at 868 MHz and 2.31 dB at 300 MHz at tt, 3.20 dB at worst (ss_hot).
     - nf_hi, nf_lo, nf_hi_mismatch; noise_hi prints the noise figure at 300, 868 and 960 MHz
   * - R3
     - The gain budget took 2Rf/Rs unloaded and left out gmb, every gds at OUT and the mixer, so the gain came to 14.2 dB at tt.
     - major
     - The body of M_top is tied to its source (no gmb), and Rf is 715 ohm. The least in-band gain is 17.9 dB in high mode and 17.1 dB in low mode (ss_hot).
     - gain_hi at every corner; ac_hi prints ``gain_868_db``
   * - R4
     - A 30 pF on-chip input capacitor leaves uncancelled M1 noise at 300 MHz and costs 0.5 dB of gain.
     - major
     - RFIN is DC-coupled, and every bench drives it through the board's 1 nF capacitor.
     - nf_hi at 300 MHz; ``benches/fixtures.spice``
   * - R5
     - M1 at Vds 0.4 V and M_bottom at 0.85 V made I_bottom 14 to 31% high and doubled I_top.
     - major
     - OUT is held at M1's drain level by M_top's gate-bias replica. I_bottom/I1 is 3.99 to 4.18 against a width ratio of 4.10 (bias_hi, schematic).
     - bias_hi prints ``ibottom_over_i1`` and ``out_minus_m1_drain_mv`` at every corner
   * - R6
     - I_top as an open-loop difference of two larger currents multiplies every error by five, and a source-side mode switch moves I_top by 20%.
     - major
     - I_par is a width ratio of M1's load current, and M1, which shares node A and M_bottom's drain level, is the replica of M_bottom, so I_par is a fixed fraction of I_bottom with no extra branch. Cascodes hold M_par's drain near the load's (S2). Every mode switch is in a drain.
     - bias_hi and bias_lo print ``itop_ma``; the codes bench
   * - R7
     - Unit and mirror mismatch gave a sigma of 15% in I_top and left 0.1 dB on the mismatch row.
     - major
     - DAC units of 2/8 um, whose output at code 16 has a sigma of 0.22% over 30 seeds at tt (``signoff sim signoff/charter_lna.toml idac5_codes --corner tt --samples 30``). Over 30 seeds at tt on the extracted core the sigma of I_top is 12%, set by M1 against M_bottom, and the worst noise figure is 2.40 dB. The plan's 5% budget for I_top is not met. We accept that, because the noise figure barely moves with I_top (see C1).
     - nf_hi_mismatch (30 seeds); ``signoff sim signoff/charter_lna.toml bias --corner tt --samples 30``
   * - R8
     - DP = 22 made I_par larger than I_bottom and DP = 31 cut M_top off, so a third of the codes left the amplifier dead.
     - major
     - DM moves I1 by -37 to -38% at code 0 and by +33 to +35% at code 31, in steps of 2.4% or less. DP moves I_top by +47 to +64% and -40 to -54% in steps of 4.2% or less (S4). I_par stays at or below 0.945 of I_bottom and I_top at or above 0.18 mA over every code (``signoff run signoff/charter_lna_schematic.toml``, schematic).
     - the codes rows at every corner in ``signoff/charter_lna_schematic.toml``; ``make codes`` records the sweep at tt and ss_cold in ``doc/code_sweep.md``
   * - R9
     - The whole-circuit transient from 0 V with a 10 us ramp at an RF time step took about 100 minutes a corner.
     - major
     - The function bench ramps in 1 us, settles at a coarse step and runs 100 ns of RF. On the extracted core it took 122 s at tt (``signoff sim signoff/charter_lna.toml function --corner tt``, timed by the shell on one thread), against 21 s on the schematic. The 10 us ramp is the startup bench's alone.
     - function and function_typical
   * - C1
     - A 1 um^2 replica of M_bottom would give I_top a sigma near 25%, half of I_top on the worst of 30 seeds, and a noise figure near 4 dB.
     - major
     - There is no small replica. M1 serves as M_bottom's replica at a quarter of its area, and the worst of 30 seeds gives 0.69 mA of I_top against 0.92 mA nominal and a noise figure of 2.40 dB (extracted core).
     - nf_hi_mismatch; the 30-seed bias run above
   * - C2
     - No bench moves a code away from 16, so DP's low bits could be wired in reverse and every row would still pass.
     - major
     - The codes bench runs all 32 codes of each pin in both modes at every corner and holds direction, step, range, I_top and I_par to the project's rows. DP lowers I_top as its code rises.
     - the codes rows; the planted fault ``tests/faults/dp_bits_reversed.patch``
   * - S1
     - Rollett K was 0.55 near 9 GHz, because both ports turn reactive above the band.
     - major
     - A 20 ohm series resistor at OUT. K is at least 1.97 at every corner in both modes (extracted core).
     - stability_hi, stability_lo; ``doc/failure_stability.md``
   * - S2
     - I_par drifted against I_bottom at ss_cold, where I_top over all codes fell to 0.095 mA.
     - major
     - Cascodes on M_par with their gates at VSS, merged with the mode switches.
     - codes_itop, codes_ipar_share; ``doc/failure_par_ratio.md``
   * - S3
     - Rf came out 715 ohm, not 490 ohm, because res_high_po's heads were left out of the sizing.
     - minor
     - Kept at 715 ohm, with M_top sized for the larger cancelling ratio.
     - nf_hi, gain_hi; ``doc/failure_rf_value.md``

Also noted and not serious: the mirrors from the DAC diodes into the amplifier have ratios of 17 and 12 to 18, not 100 to 150, because the DACs give 100 uA at code 16. M_top's gmb would load OUT, and with the body tied to its source it does not.

Review of the first landing
---------------------------

The first landing, all on the schematic, was read again before the core was drawn. That review looked for faults of extraction, corners and crossings, and found R10 to R15. The fault S4 was found while R10 was fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R10
     - At ff, 1.62 V and 85 C with low R and C, the least in-band gain was 14.65 dB in high mode and 14.19 dB in low mode on the schematic. Node B's wiring, or the extracted load at OX, would take both under 14 dB. OX's conductance was mostly M_bottom's gds.
     - blocker
     - The crossing is the corner ff_hot of the locked limits, so every row runs there. M1 and M_bottom went from L = 0.15 to 0.18 um with their widths scaled by 1.2, so their ratio and current density stay put and M_bottom's gds at OX is about halved. At ff_hot the extracted core now gives 18.45 dB in high mode and 17.74 dB in low mode.
     - gain_hi and gain_lo at ff_hot, extracted; ``doc/crossings.md``
   * - R11
     - The bias-point and codes benches read devices by their schematic names, which the extraction renumbers, so with the core extracted those figures vanish and the DP fault would fail for the wrong reason.
     - blocker
     - The codes rows, the bias-point decks (with a new row on M_top's gate headroom) and the DP fault moved to ``signoff/charter_lna_schematic.toml``, which keeps lna_core on its schematic and says why. The ac benches no longer probe devices. For the extraction, the bias command bench (``charter_lna/bias.py``) finds each branch by model, gate and channel nets and checks its total width against the schematic's.
     - the codes rows and the DP fault (caught on codes_dp_step) in ``signoff/charter_lna_schematic.toml``
   * - R12
     - The core could not pass LVS as netlisted. It had 25 ideal wire-load capacitors, and the replica XMTR needs a second isolated p-well.
     - blocker
     - Every drawn leaf lost its wire loads. M_top (MTA, MTB) and XMTR each sit in a deep n-well, with the p-well tied to OX and to S by a p-tap ring and the well ringed by n-well on VDD.
     - lvs of lna_core in ``signoff/lna_core.toml``
   * - R13
     - A millivolt of source drop between M1 and M_bottom moves I_top by about 5%, and a capacitance-only extraction cannot show it.
     - major
     - M1, MBA and MBB are 25 units of four fingers in one row (A B A M B ...), with every source on one metal2 sheet. MPL, M_par and the DP part are 39 units of two fingers on one VDD grid, with MPL at the centre. The resistance-and-capacitance extraction first showed every load current 15% low, because the mirrors' diodes drew VDD far from the load row (S5). With that fixed, the bias point at tt keeps I_bottom within 1% of the capacitance-only figure. I_bottom/I1 rises by 2.7%, I_top rises by 14% and I_par/I_bottom falls from 0.869 to 0.849, so the wiring moves the design away from the I_par row, not towards it.
     - ``make rc``, recorded in ``doc/rc_extraction.md``
   * - R14
     - The kit's models have no gate resistance. Contacted at one end, M_bottom's gate adds uncancelled noise.
     - minor
     - Every finger of M1 and M_bottom is contacted at both ends and tied by poly bars at both ends. The remaining adder is 0.11 dB in high mode and 0.17 dB in low mode at ss_hot.
     - ``doc/gate_resistance.md``
   * - R15
     - Over DP = 8 to 24 the noise figure at 868 MHz still fell as the code rose, so code 16 was not at the noise optimum.
     - minor
     - DP stays at 16. On the extracted core the optimum at tt is at DP = 21 to 22, only 0.014 dB below code 16, and at ss_hot the figure falls by 0.09 dB up to DP = 24. Moving the nominal to 21, by the code or by a larger fixed part of M_par, lowers I_top by about a fifth, so each DP step becomes a larger share of it. At ff_cold a step would be about 5.2% of I_top, against the 5% of codes_dp_step. The step row holds the nominal where it is.
     - ``make dp-noise``, recorded in ``doc/dp_noise.md``
   * - S4
     - After R10, DP's range was twice what the trim needs. At ff_cold one DP step was 5.1% of I_top and I_par reached 0.96 of I_bottom.
     - major
     - DP feeds 10 units of M_par a half instead of 12, and the fixed part grew from 18 to 20 units a half.
     - the codes rows; ``doc/failure_dp_range.md``
   * - S5
     - In the resistance-and-capacitance extraction, every current set by the PMOS mirrors came out 15% low at tt. The mirrors' diodes took VDD near the top of the left spine, while the 9 mA of the load row pulled its own VDD down along the 2 um spine, by an estimated 35 mV (about 4 ohm of metal1).
     - major
     - The VDD spine is 8 um of metal1 and metal2, and a metal3 bridge ties the mirrors' VDD straight down to the amplifier's strap.
     - ``make rc``; ``doc/failure_supply_drop.md``

Review of the model and the drawings
------------------------------------

The leaf schematics had been written by Python scripts as grids of devices joined only by net labels, which no one could read as a circuit. lna_amp, core_mirrors, bias_cgm, idac5 and lna_core are now drawn in xschem with wires, in signal-flow order, with the reason for each size beside the device, and the scripts are gone. Each cell's netlist has the same sorted device lines and ports as before, and LVS of the drawn core still matches. The behavioural model was built after the core was drawn, and three faults were found while its bench and tests first ran.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S6
     - The transistor deck and the model deck of the model bench wrote raw files of the same names into one folder, so any reading after the run compared the model with itself.
     - major
     - Each raw file carries its view in its name. The model's gain at 868 MHz is within 0.03 dB of the extracted core in both modes.
     - model_agreement; ``doc/failure_model_raw_names.md``
   * - S7
     - At 32 points a period the adaptive time step left spurs about 60 dB below the tones, which moved a two-tone intercept by 0.1 dB.
     - minor
     - Two-tone decks step at 64 points a period and read the intercept at -30 dBm a tone. The test compares the compiled model with the cubic law's exact IM3 within 0.03 dB.
     - ``tests/test_model.py``; ``doc/failure_two_tone_step.md``
   * - S8
     - The stretch row iip3 reads -10.44 dBm from the model at tt, 0.44 dB short of -10 dBm. The cubic term is fitted from compression, and at the same level the extracted transistors' IM3 comes out 2.0 dB lower, for -9.40 dBm.
     - minor
     - Left as it is. The architecture trades linearity against noise through Rf, and the row is printed and listed in signoff/pending with its figure.
     - iip3; ``make iip3``, recorded in ``doc/iip3.md``


Review of the drawn first version and of the second version's plan
------------------------------------------------------------------

The signed-off first version was read again on its transistor netlists and its extraction, and found D1 to D5. The plan for the second version (a power-down pin, the whole IP drawn as one macro, an antenna port with ESD diodes, a wider signal window and a system model) was then reviewed and found V1 to V5. The power-down pin, the macro and the antenna port are built. Five attempts at the signal window are recorded in ``doc/signal_window.md``, and none held every row, so the window is still open. The system model comes next, and the rows below say which run or which of that work covers each case. The figures come from ``signoff run signoff/charter_lna.toml``, where lna_core and bias_cgm are both simulated from their capacitance-only extractions, and from ``signoff run signoff/charter_lna_macro.toml``, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - D1
     - The signal window at OX is about -0.24/+0.20 V around 0.35 V at tt. M_par's cascodes leave saturation, M_bottom enters triode and M_top's signal current reaches its bias near 32 mV at node A, so input P1dB is about -20 dBm at tt and lower at ss_cold.
     - major
     - Not fixed. Five attempts (a generated VCP at 0.28 to 0.40 V, OX raised to 0.5 to 0.6 V, a cascode under MPL, a VCP that follows the supply, a degenerated M_top) reached -17.1 to -18.3 dBm at tt and up to 4.5 dB above the first version at ss_cold, but four of them missed s11_lo at ss_hot, the DM or DP trim range at 1.62 V, or the power-down current, and the degenerated M_top compressed earlier than the same OX without it (``doc/signal_window.md``). The landed design keeps the first version's levels, and p1db_hi reads -20.13 dBm at tt, open in ``signoff/pending``.
     - p1db_hi in ``signoff/charter_lna.toml``; ``make compression``, recorded in ``doc/compression.md``; the attempts in ``doc/signal_window.md``
   * - D2
     - RFIN is an antenna pin on thin gate oxide, and the pad fixture is a linear 0.3 pF MIM with no ESD device. S11 in low mode is -8.8 dB at ss_hot (-8.79 dB in this run).
     - major
     - The pad fixture holds the kit's ESD diode variants to both rails and the pad metal as a MIM, 0.39 pF at tt in all, and every row runs with it. The fixture and the G switch took s11_lo at ss_hot to -8.34 dB, and taking 12 fF of wiring off node B brought it back to -8.64 dB. Every S11 row holds up to 0.5 pF of pad metal (about 0.6 pF in all).
     - every row of ``signoff/charter_lna.toml``; ``make pad-sweep``, recorded in ``doc/pad_sweep.md``; the Node B and G section of ``doc/layout.md``
   * - D3
     - The extracted rows run on a capacitance-only extraction, while wire resistance raises I_top by 14 to 25% at tt and eats into D1's window.
     - minor
     - Not fixed yet. ``make rc`` now runs noise_hi, sp_hi, sp_lo and the compression bench on both extractions at tt and ss_hot (benches/rc_signal.toml). Its first run was stopped after noise_hi and sp_hi had finished on the resistance-and-capacitance extraction, because the compression bench had not finished one level there in 20 minutes with the default solver. Those two gave the noise figure at 4.59 dB (tt) and 5.55 dB (ss_hot) and S11 in high mode at -7.19 and -5.91 dB, against 2.42, 3.25, -12.48 and -9.56 dB on the capacitance-only extraction. The cause of that gap was not looked into in that run, and ``doc/rc_extraction.md`` was not rewritten.
     - ``make rc``, not yet completed
   * - D4
     - The model's cubic term is fitted within 1 dB of compression, so its IIP3 reads -10.44 dBm against -9.40 dBm from the transistors.
     - minor
     - Not fixed yet. The system model work fits the cubic term in band and adds a fifth-order term.
     - the system model work: the model's IIP3 against the transistors' two-tone record; iip3 stays in ``signoff/pending``
   * - D5
     - The switched half's cascode gates hang on MODEB, held low in high mode only by MODE's inverter (about 0.4 kohm), a pole near 750 MHz.
     - minor
     - Fixed. MPCB and MDCB take their gates from VCPB, which MCPS joins to VCP (VSS and its MIM while running) in high mode and MCPU lifts to VDD in low mode and in power-down. An inverter on MODEB drives both, so VCPB reaches a full VDD whenever MODE or EN is low. nf_hi reads 3.245 dB and gain_hi 17.88 dB at ss_hot, against 3.253 and 17.88 dB before, and power_down_corners 3.36 uA at ff_hot, against 3.33 uA.
     - nf_hi, gain_hi and power_down_corners at every corner
   * - V1
     - Moving OX up breaks the equal-Vds rule, so I_bottom/I1 and I_par/I_MPL drift and I_top rises by up to 79% at tt.
     - major
     - Not fixed. The rows are in place and read, worse mode, I_bottom/I1 within 0.87% (tt) to 2.80% (ss_hot) and I_par/I_MPL within 1.13% (ff_hot) to 2.89% (ss_cold) of their width ratios on the landed design. A cascode under MPL held both within 1% at tt, but at 1.62 V MPL and that cascode do not fit between VDD and node B, which cost s11_lo at ss_hot and the DM trim range (``doc/signal_window.md``). Both rows are open in ``signoff/pending``.
     - bias_ratio_bottom and bias_ratio_par at every corner
   * - V2
     - A wake-up bench that follows the gain for 20 us at an RF step on the whole IP costs about 4,000 s of CPU a corner.
     - major
     - The wake-up command bench (``charter_lna/wakeup.py``) follows every branch current with a 20 ns step from power-down to 20 us after EN rises, then runs one RF window of 35.7 ns ending 5 us after the edge and the same window with EN high throughout. Every branch current is within 2% of its final value 3.42 us after the edge at tt and 4.26 us at ss_cold, the worst corner. The gain 5 us after the edge is within 0.017 dB of the reference at every corner, and the bias current 20 us after the edge is 13.3 uA at ss_cold. One corner takes 3 to 5 minutes of CPU.
     - wakeup_settle, wakeup_gain and wakeup_bias at every corner
   * - V3
     - Low mode has less gain margin than high mode (17.06 dB at ss_hot, 16.39 dB at the slow, hot, low-R crossing), and the larger pad, node B's power-down switch and the macro's wiring take from it too.
     - minor
     - Node B's switch and the EN wiring cost 0.02 dB or less of gain at every corner (gain_lo 17.04 dB at ss_hot, against 17.06 dB before). The macro's own wiring moves the function row by 0.011 dB or less at every corner (17.741 dB at ss_hot from the macro's extraction, 17.736 dB from the two cells' extractions). Two project rows hold every gain row 1.5 dB above 14 dB at every corner. They read 17.88 dB (high mode) and 16.97 dB (low mode) at ss_hot, the least.
     - gain_hi_margin and gain_lo_margin at every corner; function_macro; ``make crossings``
   * - V4
     - The noise figure at 50 ohm fixes only en^2 + in^2 Rs^2, and the canceller's en and in are correlated, so a model fitted at 50 ohm alone can be 2.5 dB off at 100 ohm.
     - minor
     - Not fixed yet. The system model work fits en, in and their correlation at 50 and 200 ohm from one shared internal source.
     - the system model work: the model bench's noise errors at both impedances
   * - V5
     - Below -30 dBm the gain moves less than the one-tone deck's numerical error, and the third harmonic lies beyond the model's pole pair, so neither fixes c3.
     - minor
     - Not fixed yet. c3 is fitted from two tones 10 MHz apart or from the gain's deviation at -30 to -24 dBm, with a fifth-order term above.
     - the system model work: the model's IIP3 against the transistors' two-tone record

Found while the power-down pin and the macro were built:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S9
     - The first drawing of bias_cgm left the middle of each PMOS mirror row about 21 um from a well tap, which breaks Magic's latch-up rule LU.3. The KLayout deck has no such rule.
     - minor
     - N-tap strips run between the mirror rows.
     - drc in ``signoff/bias_cgm.toml``; ``doc/failure_bias_well_taps.md``
   * - S10
     - The resistor group's guard ring, contacted on all four sides by the kit's generator, broke the contact and metal1 rules at its corners.
     - minor
     - The ring is contacted on its top and bottom sides only.
     - drc in ``signoff/bias_cgm.toml``; ``doc/failure_bias_ring_contacts.md``
   * - S11
     - The macro's wiring missed every pin of the core, because placing a cell sets its lower left corner and lna_core's spines reach 16 um left of its origin.
     - major
     - lna_core is placed with its lower left corner at (-16, 0). LVS of the macro matches.
     - lvs in ``signoff/charter_lna_macro.toml``; ``doc/failure_macro_origin.md``
   * - S12
     - With bias_cgm drawn, its degeneration resistor R1 is one of six equal bodies from one generator call, so the planted slip of R1's length now takes the whole group in both views. The amplifier it leaves draws 35.6 mA with a gain of -4.7 V/V, and the model bench's fit stops before it prints model_current_hi, so the fault is no longer caught.
     - minor
     - The fault stays in as a listed miss in ``signoff/pending``. A second model fault, ``tests/faults/mirror_diode_width.patch``, enters the DM diode MDM 4 um wide instead of 6 um in both views. The supply current that the model fits then reads 13.4 mA against 12.2 mA, so model_current_hi fails.
     - the faults of ``signoff/charter_lna.toml``
   * - S13
     - In power-down OUT and OX are held by leakage alone and charge towards VDD over about a millisecond, so the supply current read tens of microseconds after EN falls is still several times its settled value. The wake-up bench leaves EN low for 4 us only, before OUT has drifted.
     - minor
     - The power_down bench reads the current 1 to 2 ms after EN falls (11 nA at tt, 2.0 uA at ff_hot). OUT's level in power-down is left free, because the mixer is AC-coupled. In the settling bench, after 50 us of power-down, OUT is back within 10 mV of its level 3.5 us after EN rises at worst (``doc/settling.md``). A one-off run at tt during the design, whose deck is not kept, woke the IP after 1.5 ms of power-down and settled in 3.30 us, against 3.42 us from the bench. No other corner was run so.
     - power_down and power_down_corners


Review of the power-down version
--------------------------------

The landed power-down version was read again on its netlists and benches, and three cases were run on the whole IP's extraction with benches that the project did not hold then. P1 and P2 are mended by the keeper and the antenna port below. P3 belongs to the system model work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - P1
     - Node B is pulled to VSS in power-down, so RFIN falls to 0 V and the board capacitor empties through Rf. The wake-up bench held EN low for 4 us with exactly 1 nF, and after 2 ms of power-down 10 nF took 10.5 us to wake at tt.
     - major
     - A keeper holds node B, and through Rf RFIN and the board capacitor, at KEEP in power-down: a 1/8 um nfet diode fed by two 1/20 um pfets in series, about 0.5 uA at tt, joined to B through RK (about 53 kohm). 2 ms after EN falls RFIN is within 32 to 98 mV of its running level at the five corners (power_down_rfin, extracted) and within 142 mV at every crossing of ``make crossings``. The wake-up rows run after 2 ms of power-down entered from the running state. With 10 nF they still missed 5 us, because the board capacitor settles with the input's own time constant, so the datasheet's range is 1 to 4.7 nF.
     - power_down_rfin, power_down and power_down_corners; the wake-up rows at 4.7 nF; ``make crossings`` at ff, 85 C, 1.98 V; ``doc/failure_wakeup_board_capacitor.md``
   * - P2
     - With RFIN at 0 V in power-down, a transmitter sharing the antenna (+10 dBm) drives the pad's ESD diode to VSS, and no bench applies RF with EN low.
     - major
     - The keeper holds RFIN near 0.74 V (tt) instead of 0 V, and the shared-antenna command bench (``charter_lna/antenna.py``) applies the transmitter with EN low at every corner and at ff, 85 C, 1.98 V, and reads RFIN's level and swing, the diode currents, the absorbed power, the harmonics, the supply current and the gate-oxide voltages. At +10 dBm RFIN keeps the keeper's level and no diode conducts anywhere. The largest level with no conduction is +10 dBm at ss_hot and ff_hot and +12 dBm elsewhere, and the gates on RFIN see at most 1.89 V (extracted).
     - ``make antenna``, recorded in ``doc/shared_antenna.md``
   * - P3
     - The model bench stops before it prints model_current_hi when its compression fit fails, so the degeneration fault gives no value.
     - minor
     - Not fixed yet. The system model work prints each figure as it is measured.
     - the degeneration fault, a listed miss in ``signoff/pending``

Review of the keeper, the shared antenna and the gain step
----------------------------------------------------------

The plan's answers to P1 and P2 and the third version's gain step were reviewed before they were built. G1, G2 and G5 concern the keeper and the antenna port and are built. G3, G4 and G5's branch belong to the gain step.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - G1
     - A keeper turns M_bottom on in power-down, which pulls OX to VSS and puts the whole supply across M_par's stacks, 5.7 uA at ff_hot before the keeper's own current.
     - major
     - M_par's fixed cascode gates are on VCP, an inverter from EN with a 0.45 pF MIM to VSS, at VSS while running and at VDD in power-down. MODEB is now MODE nanded with EN, and the switched cascodes sit on VCPB, which an inverter on MODEB lifts to VDD whenever MODE or EN is low, so they go to VDD in power-down too. With the keeper the supply current with EN low is 0.55 uA at tt and 3.36 uA at ff_hot (extracted), and 4.12 uA at ff, 85 C, 1.98 V, the crossing ``make crossings`` added for this case.
     - power_down and power_down_corners at every corner; ``make crossings`` at ff, 85 C, 1.98 V
   * - G2
     - With a keeper and EN low, +10 dBm swings node B, and Cb carries the swing to M_top's gate, about 2.6 V from gate to drain.
     - major
     - G has its own power-down switch to VSS, MOFFG (10/0.15 um, two fingers around one drain), so Cb shunts B at RF. A 30 ns transient during the design, on the schematic at tt with the earlier linear pad and RFIN's board capacitor charged to the keeper's level, held G within -0.08 to +0.08 V at +10 dBm (a 4/0.15 um switch left -0.17 to +0.19 V). Its deck is not kept. On the extraction with the ESD fixture, the shared-antenna record gives G a swing of 0.08 to 0.14 V at +10 dBm. M_top's gate-to-drain voltage is the supply plus that swing: 1.89 V at tt, within the 1.95 V for which the kit models its 1.8 V devices, and 2.10 V at ff, 85 C, 1.98 V, where the supply alone exceeds that figure, as it does across every 1.8 V device held off. A wider switch would halve G's swing but cannot take the supply off M_top's oxide, so MOFFG stays as drawn.
     - ``make antenna``: mtop_gate_drain_v at every corner in ``doc/shared_antenna.md``
   * - G5
     - The ESD pair drawn square (225 um2 for 100 um of perimeter) reads 0.60 pF at ss, which alone takes s11_lo at ss_hot to about -8.2 dB.
     - major
     - The pad fixture's diodes are stripes of 36 um2 and 100 um each, about 0.1 pF for the pair at 0.85 V, and with the pad metal the fixture reads 0.39 pF at tt. The branch of the gain step is still to be sized.
     - every S11 row with the fixture; ``make pad-sweep``

Found while the keeper and the antenna port were built:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S14
     - After 2 ms of power-down with the keeper, a 10 nF board capacitor woke in 6.41 us at tt (schematic). RFIN must come back to within about 0.2 mV for I_top to be within 2%, and the capacitor settles with C (Rs + Rin), about 1.3 us.
     - major
     - The datasheet's board capacitor range is 1 to 4.7 nF, and the wake-up rows run at 4.7 nF.
     - the wake-up rows; ``doc/failure_wakeup_board_capacitor.md``
   * - S15
     - The shared-antenna bench found RFIN's DC level under drive by a search whose trial runs settled for four RF periods, which measured the start-up charge of RFIN's gate capacitance and not the DC balance. The read run after it still carried 1.7 to 5.1 uA in the board capacitor, so the levels found (1.03 to 1.44 V, against the keeper's 0.71 to 0.86 V) and the gate-oxide peaks on them (up to 2.38 V at RFIN) were not settled figures.
     - major
     - The board capacitor is a DC source in the RF runs, each run settles for 24 periods, and averages over whole periods hold the DC current to nanoamperes. The search ends when the remaining current through RFIN's DC resistance with EN low (rfin_off_kohm, read by the bench) would move the level by less than 20 mV. At +10 dBm the keeper's own level was taken at every corner, at most 14 mV from the settled one.
     - ``make antenna``: rfin_unsettled_mv in ``doc/shared_antenna.md``; ``doc/failure_antenna_level_search.md``; ``tests/test_antenna.py``
   * - S16
     - The pad's ESD diode to VSS stopped the model's one-tone sweep ("timestep too small") under the planted mirror_diode_width fault, because the model held RFIN at 0 V and the larger tones took it below -0.2 V. The fault then gave no value and was missed.
     - minor
     - The model holds RFIN at its fitted bias level (``vin_dc``, 0.81 V at tt), as the pin does.
     - the faults of ``signoff/charter_lna.toml``
   * - S17
     - The kit's diode to VSS steps its charge by about 0.84 fC at 0.1 V forward (a DC sweep at ff_hot), and a shared-antenna run whose negative peak at RFIN turns near there stops ngspice with a too small time step, whatever the integration method or tolerances. At ff_hot the level that the first form of the search asked for at +10 dBm, 0.845 V, lies in that band.
     - minor
     - The fixture keeps the kit's diode. The bench runs a stopped level again 10 and then 20 mV to either side, and fails if all five stop.
     - ``tests/test_antenna.py``; ``doc/failure_antenna_level_search.md``
