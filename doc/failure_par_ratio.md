# I_par drifting against I_bottom over corners

## What failed

The code sweep (`benches/codes.sp`, schematic) met every code row at tt, but at ss_cold the least I_top over all codes fell to 0.095 mA and I_par reached 0.96 of I_bottom, both outside the project's rows. At the nominal codes I_top was 12.5% of I_bottom at tt and only 9.4% at ss_cold.

## Cause

M_par shares its gate with the matching stage's PMOS load, so I_par is a width ratio of I1. The load's drain sits at node B (0.81 V at tt, 0.92 V at ss_cold), while M_par's drain sits at OUT (0.35 V and 0.27 V). The drain-voltage difference grows from 0.46 V to 0.65 V between those corners, and with the channel-length modulation of the L = 0.5 pfet that moves I_par by a few percent. I_top is only about an eighth of I_bottom, so the error in I_top is seven times larger.

## Fix

Each M_par slice now has a pfet_01v8_lvt cascode (MPCA, MPCB, MDCA, MDCB) whose gate sits at VSS. The cascode holds M_par's drain at one |Vgs| above ground, close to node B's level, so the load and M_par see nearly the same drain voltage at every corner. The cascodes of the switched halves take MODEB on their gates and replace the former nfet mode switches, so the mode switch stays on the drain side. After the change the largest I_par/I_bottom over all codes is 0.92 to 0.94 at every corner, and the least I_top over all codes is 0.16 mA at ss_cold (signoff run, schematic). The DP share of M_par was raised from 7 to 12 units a half at the same time, so that DP still moves I_top by about ±50%.
