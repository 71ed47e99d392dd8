Design review of charter-lna
============================

The plan was reviewed before the circuits were drawn. The reviewers worked concrete cases through it at the worst corner and found the nine faults R1 to R9. A second reading of the plan and the specification gave the cases C1 and C2. The faults S1 to S3 were found while the first circuits were simulated. Each row names the run that covers it. Every run named here is on the schematic, in ``signoff run signoff/charter_lna.toml`` unless it says otherwise, and its figures are in the README.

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
     - OUT sits at M1's drain level (0.24 to 0.36 V over the corners). M_top is an nfet_01v8_lvt with its body tied to its source, so its gate sits 0.54 V below VDD at ss_hot, the tightest corner, and 0.61 V below at ss_cold.
     - ac_hi prints ``mtop_gate_headroom_v`` and ``itop_ma`` at every corner; gain_hi and nf_hi at every corner
   * - R2
     - The noise budget used a channel-noise factor of 2/3, where the kit gives about 1.9 at 868 MHz and 2.5 at 300 MHz, so the noise figure came to 4.8 dB at tt.
     - blocker
     - Rf about 715 ohm and about 7 mA in M_bottom. The noise figure is 2.39 dB at 868 MHz and 2.52 dB at 300 MHz at tt, 3.06 dB at worst (ss_hot).
     - nf_hi, nf_lo, nf_hi_mismatch; noise_hi prints the noise figure at 300, 868 and 960 MHz
   * - R3
     - The gain budget took 2Rf/Rs unloaded and left out gmb, every gds at OUT and the mixer, so the gain came to 14.2 dB at tt.
     - major
     - The body of M_top is tied to its source (no gmb), and Rf is 715 ohm. The least in-band gain is 16.4 dB (ff_cold).
     - gain_hi at every corner; ac_hi prints ``gain_868_db``
   * - R4
     - A 30 pF on-chip input capacitor leaves uncancelled M1 noise at 300 MHz and costs 0.5 dB of gain.
     - major
     - RFIN is DC-coupled, and every bench drives it through the board's 1 nF capacitor.
     - nf_hi at 300 MHz; ``benches/fixtures.spice``
   * - R5
     - M1 at Vds 0.4 V and M_bottom at 0.85 V made I_bottom 14 to 31% high and doubled I_top.
     - major
     - OUT is held at M1's drain level by M_top's gate-bias replica. I_bottom/I1 is 4.03 to 4.21 against a width ratio of 4.10.
     - ac_hi prints ``ibottom_over_i1`` and ``out_minus_m1_drain_mv`` at every corner
   * - R6
     - I_top as an open-loop difference of two larger currents multiplies every error by five, and a source-side mode switch moves I_top by 20%.
     - major
     - I_par is a width ratio of M1's load current, and M1, which shares node A and M_bottom's drain level, is the replica of M_bottom, so I_par is a fixed fraction of I_bottom with no extra branch. Cascodes hold M_par's drain near the load's (S2). Every mode switch is in a drain.
     - ac_hi and ac_lo print ``itop_ma``; the codes bench
   * - R7
     - Unit and mirror mismatch gave a sigma of 15% in I_top and left 0.1 dB on the mismatch row.
     - major
     - DAC units of 2/8 um, whose output at code 16 has a sigma of 0.22% over 30 seeds at tt (``signoff sim signoff/charter_lna.toml idac5_codes --corner tt --samples 30``). Over 30 seeds at tt the sigma of I_top is 12%, set by M1 against M_bottom, and the worst noise figure is 2.44 dB. The plan's 5% budget for I_top is not met. We accept that for now, because the noise figure barely moves with I_top (see C1).
     - nf_hi_mismatch (30 seeds); ``signoff sim ... ac_hi --samples 30``
   * - R8
     - DP = 22 made I_par larger than I_bottom and DP = 31 cut M_top off, so a third of the codes left the amplifier dead.
     - major
     - DM moves I1 by -38 to +34% in steps of 2.4%. DP moves I_top by +49 to +60% and -41 to -51% in steps of 3.9% or less. I_par stays below 0.94 of I_bottom and I_top above 0.16 mA over every code.
     - the codes rows at every corner; ``make codes`` records the sweep at tt and ss_cold in ``doc/code_sweep.md``
   * - R9
     - The whole-circuit transient from 0 V with a 10 us ramp at an RF time step took about 100 minutes a corner.
     - major
     - The function bench ramps in 1 us, settles at a coarse step and runs 100 ns of RF, 21 to 25 s of CPU a corner. The 10 us ramp is the startup bench's alone.
     - function and function_typical; the CPU times in the README
   * - C1
     - A 1 um^2 replica of M_bottom would give I_top a sigma near 25%, half of I_top on the worst of 30 seeds, and a noise figure near 4 dB.
     - major
     - There is no small replica. M1 serves as M_bottom's replica at a quarter of its area, and the worst of 30 seeds gives 0.69 mA of I_top against 0.93 mA nominal and a noise figure of 2.44 dB.
     - nf_hi_mismatch; the 30-seed ac_hi run above
   * - C2
     - No bench moves a code away from 16, so DP's low bits could be wired in reverse and every row would still pass.
     - major
     - The codes bench runs all 32 codes of each pin in both modes at every corner and holds direction, step, range, I_top and I_par to the project's rows. DP lowers I_top as its code rises.
     - the codes rows; the planted fault ``tests/faults/dp_bits_reversed.patch``
   * - S1
     - Rollett K was 0.55 near 9 GHz, because both ports turn reactive above the band.
     - major
     - A 20 ohm series resistor at OUT. K is at least 2.2 at every corner in both modes.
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
