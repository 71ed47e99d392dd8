# Layout of lna_core

The core is drawn in Magic by `layout/lna_core.tcl`, which runs one script for each leaf (`layout/idac5.tcl`, `layout/core_mirrors.tcl`, `layout/lna_amp.tcl`) and then places and wires the four instances. Every device is placed by the kit's own generators (`magic::gencell sky130::...`), and the scripts wire them with plain rectangles and vias. `make layout` writes build/layout/lna_core.gds, and `make picture` draws doc/layout.png from it. bias_cgm is not part of the drawn core and stays a schematic beside it.

![lna_core](layout.png)

## Floorplan

| Block | Place | Size |
|---|---|---|
| lna_amp (xamp) | along the bottom, RFIN at the left edge, OUT at the right | 148 x 48 um |
| idac5 for DM (xdm) | above the amplifier at the left | 114.8 x 53.7 um |
| idac5 for DP (xdp) | above the DM DAC | 114.8 x 53.7 um |
| core_mirrors (xmir) | right of the DACs, above the amplifier | 69.4 x 60.8 um |

The bias lines (VGP, VGPD, VCAS, VGT, MODEB and MODE) run from the mirrors down to the amplifier in a 9 um channel, one metal4 track each. Both DAC outputs climb the 6 um gap between the DACs and the mirrors on metal3. The DP reference (IREFDP) crosses over both DACs on metal4 to the DP DAC's reference strip.

## Matching

- Each DAC is a 10 x 10 array of 2/8 um units with a ring of dummies, placed as the unit map in `layout/idac5.tcl` gives it. The groups are common-centroid around the eight reference units in the middle. Every core row carries all six drain tracks, so no group has a shorter drain path than another.
- M1, MBA and MBB are 25 units of four fingers in one row, in the order A B A M B A B M A B A B M B A B A M B A B M A B A. Every source is on one metal2 sheet that runs into the bottom VSS strap along its whole width. Every gate finger is contacted at both ends and tied by poly bars at both ends.
- MPL, MPA, MPB, MDA and MDB are 39 units of two fingers in one row on VDD, with MPL's odd finger at the centre. Each half of the row mirrors the other with MPA and MPB exchanged, and MDA and MDB likewise. MPL, MDA and MDB are centred exactly, and the centroids of MPA and MPB lie 0.22 um either side of the centre.
- MTA and MTB share one deep n-well whose p-well is tied to OX. XMTR has its own, tied to S. Both wells are ringed by n-well on VDD.

## Supplies

VSS and VDD run up two spines at the left edge, VSS on 4 um of metal1 and VDD on 8 um of metal1 and metal2. Each leaf's metal2 strap runs out to its spine. The mirrors' diodes set every PMOS current of the load row, so a 3 um metal3 bridge ties the mirrors' VDD straight down to the amplifier's strap beside that row (see failure_supply_drop.md).

## Checks

`signoff run signoff/lna_core.toml` runs KLayout's DRC deck and Magic's full rules on the GDS, extracts it with Magic, matches it against build/xschem/lna_core.spice with Netgen, and simulates nf_hi_core on the extraction at all five corners. The planted fault `tests/faults/dac_unit_wrong_group.patch` mistypes one letter of the DAC's unit map and must fail LVS. The extraction is capacitance only. `make rc` runs the same core with wire resistance for the bias point, recorded in rc_extraction.md. Antenna and density rules are not run on this block.
