# Mirror reference above the load row's VDD

## What failed

The first resistance-and-capacitance extraction of the core (`signoff sim benches/rc.toml bias --corner tt`) gave every current that the PMOS mirrors set about 15% below the capacitance-only extraction. I1 was 1.45 mA against 1.73 mA, and I_top was 0.88 mA against 0.92 mA. Every current at the bias point came out low, so gm, gain and noise figure would all follow.

## Cause

The DM and DP diodes (MDM, MDP) sit in core_mirrors, whose VDD reached the left supply spine through the DM DAC's strap near the top of the core. The load row of the amplifier (MPL and M_par, 9 mA in all) took its VDD from the bottom of the same spine, 60 um further down. The spine was 2 um of metal1, about 4 ohm, so the load row's sources sat an estimated 35 mV below the diodes' sources. That drop comes straight off the |Vgs| of every mirrored device. A capacitance-only extraction has no wire resistance, so it cannot show this.

## Fix

The VDD spine is now 8 um of metal1 and metal2 together. A 3 um metal3 bridge, with via arrays at both ends, ties the mirrors' VDD strap straight down to the amplifier's VDD strap next to the load row. The mirrors now share the load row's VDD rather than the spine's. In the same run after the fix, I_bottom is within 1% of the capacitance-only figure (6.98 against 7.02 mA). doc/rc_extraction.md records the figures at tt, ss_cold and ff_cold.
