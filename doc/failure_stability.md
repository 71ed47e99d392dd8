# Rollett K below 1 above 3 GHz

## What failed

The first complete amplifier met every in-band row, but `sp_hi` at tt gave a least Rollett K of 0.55, reached near 9 GHz, with K falling below 1 from about 3.2 GHz (schematic, stand-in bias source, `signoff sim` of sp_hi). S21 was still +7 dB at 4 GHz, S11 had risen to -3 dB and S22 to -5 dB, and S12 had risen to -23 dB.

## Cause

Both ports turn almost lossless above the band. Node A carries about 1.2 pF with the Miller part of M_bottom's Cgd, and OUT carries the drains of M_bottom, M_par and the mode switches, about 1 pF. The real parts of z11 and z22 fell to 2.8 and 7.3 ohm at 9 GHz, so even a small reverse transmission through M_bottom's Cgd leaves K below 1.

Two fixes were tried and dropped, each through the same sp_hi run at tt:
- A gate resistor of 300 ohm or 1 kohm in series with M_top's gate, in case the follower showed negative resistance. K fell to 0.54 and 0.43.
- An RC snubber at OUT (100 ohm with 0.3 pF, 50 ohm with 0.5 pF). K rose only to 0.59 and 0.63, while the gain at 960 MHz fell by 0.2 to 0.3 dB.

## Fix

A 20 ohm res_high_po (RO in lna_amp, eight wide heads in parallel) sits between the amplifier's output node and the OUT pin. It adds real part to z22 where OUT's own capacitance shorts the node, and it carries no DC current, so OUT's bias stays at M1's drain level. In band it costs about 0.25 dB of gain into the mixer, and 0.05 dB of noise figure. The least K is now 2.5 in high mode and 2.2 in low mode at every corner (signoff run, schematic). 10 ohm gave K of 1.64 at tt, and 20 ohm was kept for margin against the extracted capacitance.
