# Layout of charter_lna

The IP is delivered as one macro, charter_lna, drawn in Magic from two cells: the core lna_core and the bias reference bias_cgm. Each drawn cell has one script in layout/ that places the kit's own device generators (`magic::gencell sky130::...`) and wires them with plain rectangles and vias. The scripts share their drawing procedures (shapes, vias, via stacks, pins, rings, cell and device placement) through `layout/draw.tcl`. `make layout` writes build/layout/lna_core.gds, bias_cgm.gds and charter_lna.gds, and Magic writes the macro's LEF abstract, build/layout/charter_lna.lef, in the same run. `make picture` draws doc/layout.png from the macro's GDS. Moving the procedures that the core's scripts each defined into `layout/draw.tcl` left lna_core.gds unchanged: KLayout's XOR of the build before and after was empty on all 31 layers, before the power-down switches were drawn.

![charter_lna](layout.png)

## Macro

| Figure | Value |
|---|---|
| Size | 273.02 x 172.34 um |
| Area | 47,052 um2 |
| lna_core | 206.2 x 166.3 um, origin at the macro's origin |
| bias_cgm | 62.8 x 66.5 um, 3 um left of the core's supply spines |

The figures come from the LEF that `make layout` writes and from `signoff run signoff/charter_lna_macro.toml` (charter_lna.area_um2).

| Pin | Edge | Layer |
|---|---|---|
| RFIN | left, 12.4 to 13.2 um above the bottom edge | metal3 |
| OUT | right, 7.1 to 8.8 um above the bottom edge | metal3 |
| VDD | top, a strap along the whole edge | metal2 over metal1 |
| VSS | bottom, a strap along the whole edge | metal2 over metal1 |
| DP4 to DP0, DM4 to DM0, MODE, EN | top, over the supply spines | metal3 |

RFIN and OUT sit on opposite edges and the supplies on the other two, so the radio's RF routing never crosses the code pins. bias_cgm's IOUT reaches the core's IREF pin in one straight metal4 run over the spines, level with a free row between the DM code pins. Each code pin of the core runs left on metal3 at its own level to a track over the spines and up to the top edge. The highest pin takes the innermost track, so no pin's run crosses another's track. MODE and EN come along the core's channel on metal4 to the two outermost tracks, and bias_cgm's EN joins that track.

## lna_core

| Block | Place | Size |
|---|---|---|
| lna_amp (xamp) | along the bottom, RFIN at the left edge, OUT at the right | 148 x 48 um |
| idac5 for DM (xdm) | above the amplifier at the left | 114.8 x 53.7 um |
| idac5 for DP (xdp) | above the DM DAC | 114.8 x 53.7 um |
| core_mirrors (xmir) | right of the DACs, above the amplifier | 69.4 x 60.8 um |

The bias lines (VGP, VGPD, VCP, VCAS, VGT, MODEB, ENB and KEEP) run from the mirrors down to the amplifier in a 9 um channel, one metal4 track each, and MODEB shares VGT's track left of VGT's riser. The tracks are 0.95 um apart, the least pitch that keeps each via pad 0.3 um from the next track. MODE and EN run along their own tracks above them. Both DAC outputs climb the 6 um gap between the DACs and the mirrors on metal3. The DP reference (IREFDP) crosses over both DACs on metal4 to the DP DAC's reference strip.

### Power-down

The gate-line switches sit in core_mirrors under the CCAS and CGT capacitors, beside EN's inverter. The other power-down parts of core_mirrors are kept along its bottom edge, away from the mirror row:

- the MODE and EN NAND (MIP, MIE, MIN, MINE) where the MODE inverter was,
- VCP's inverter (MCPP beside MENP, MCPN between MCR and RS), with CCP over the NAND,
- the keeper, MKP1 and MKP2 (1/20 um) in one row on the VDD line under CCAS and CGT, and MKN (1/8 um) above MKP2.

Two parts are drawn in lna_amp beside the nodes they act on. RK (0.35 um wide, seven folds that extract as 50 um) stands on node B's sheet with its B end at the bottom, joined to the sheet by a via stack and a 1 um stub. Its KEEP end is at the top, and KEEP leaves on metal2 and rises on metal3 to the top edge, clear of the sheet. MOFFG stands right of RB's lower end. Its drains drop on metal2 straight into G's stub, its sources reach the VSS rail on metal2 between two RO heads, and a substrate tap beside it keeps it within 15 um of a tap. Its width and fingers are set in one place, the `moffg` list of generator parameters in layout/lna_amp.tcl.

| Net | Wiring before | Wiring after | Largest change |
|---|---|---|---|
| node B (xamp_b) | 142.7 fF | 142.8 fF | 6.6 to 6.7 fF to VSS |
| G (xamp_g) | 104.0 fF | 106.5 fF | 17.9 to 20.0 fF to VSS, around MOFFG |
| RFIN | 94.8 fF | 94.8 fF | none |
| KEEP | | 28.1 fF | 12.9 fF to VSS, 0.05 fF to node B |

The figures come from `signoff extract signoff/charter_lna.toml lna_core` (Magic, capacitance only) on the build before the keeper was drawn and on the build after.

### Node B and G

The capacitance of node B and of G to AC ground sets S11 in low mode, the tightest row. G is Cb's bottom plate and follows B at RF, so the capacitance between the two costs nothing. B's metal3 track in the load row runs only across the MPL drains (13.8 to 80.2 um), 0.7 um tall at the top of the stripes, so it sits 0.61 um from PA's track. B rises to metal4 at 72.8 um, just right of the cascode row, and joins M1C's drain on metal4. The riser moved there from 84.3 um when the cascode row was reworked (doc/signal_window.md), and node B's wiring went from 130.4 to 131.7 fF in the extraction of `signoff run signoff/charter_lna.toml` (the coupling capacitors on xamp_b summed). MPL's drain stripes carry metal1 and its contacts only in their top 1.0 um, where the track taps them.

| Net | Coupled to | Before | After |
|---|---|---|---|
| node B (xamp_b) | all | 142.8 fF | 130.4 fF |
| | VDD | 22.6 fF | 15.4 fF |
| | xamp_pa | 9.1 fF | 5.7 fF |
| | VGP | 6.0 fF | 4.8 fF |
| | VSS | 6.7 fF | 6.8 fF |
| | G | 79.2 fF | 79.2 fF |
| G (xamp_g) | all | 106.5 fF | 106.5 fF |
| | VSS | 20.0 fF | 20.0 fF |

The figures come from `signoff extract signoff/charter_lna.toml lna_core` (Magic, capacitance only) before and after the change. On those extractions `signoff sim signoff/charter_lna.toml BENCH --corner ss_hot --samples 0` gave:

| Bench at ss_hot | Figure | Before | After |
|---|---|---|---|
| sp_lo | worst S11 | -8.34 dB | -8.64 dB |
| sp_hi | worst S11 | -9.36 dB | -9.58 dB |
| ac_hi | least gain | 17.76 dB | 17.88 dB |
| ac_lo | least gain | 16.87 dB | 16.98 dB |
| noise_hi | worst noise figure | 3.249 dB | 3.253 dB |

G's 20 fF to VSS is almost all its metal3 plate (968 um2) over the substrate, which the device fixes. We estimated a plate under Cb tied to OX on the extracted netlist (about 40 fF from G to OX and 30 fF more from OX to VSS for metal1, 26 and 40 fF for li). S11 in low mode came out 0.23 dB worse with metal1 and unchanged with li, because the extra load on OX outweighs what G gains, so G is drawn as before.

### Matching

- Each DAC is a 10 x 10 array of 2/8 um units with a ring of dummies, placed as the unit map in `layout/idac5.tcl` gives it. The groups are common-centroid around the eight reference units in the middle. Every core row carries all six drain tracks, so no group has a shorter drain path than another.
- M1, MBA and MBB are 25 units of four fingers in one row, in the order A B A M B A B M A B A B M B A B A M B A B M A B A. Every source is on one metal2 sheet that runs into the bottom VSS strap along its whole width. Every gate finger is contacted at both ends and tied by poly bars at both ends.
- MPL, MPA, MPB, MDA and MDB are 39 units of two fingers in one row on VDD, with MPL's odd finger at the centre. Each half of the row mirrors the other with MPA and MPB exchanged, and MDA and MDB likewise. MPL, MDA and MDB are centred exactly, and the centroids of MPA and MPB lie 0.22 um either side of the centre. MPL's drain stripes carry metal1 only at their top (see Node B and G above), while every source stripe keeps full metal1 and metal2, so the source drop is the same in every unit.
- MTA and MTB share one deep n-well whose p-well is tied to OX. XMTR has its own, tied to S. Both wells are ringed by n-well on VDD.

### Supplies

VSS and VDD run up two spines at the left edge, VSS on 4 um of metal1 and VDD on 8 um of metal1 and metal2. Each leaf's metal2 strap runs out to its spine. The mirrors' diodes set every PMOS current of the load row, so a 3 um metal3 bridge ties the mirrors' VDD straight down to the amplifier's strap beside that row (see failure_supply_drop.md).

## bias_cgm

- R1 to R4 are one group of six res_high_po_1p41 bodies of 36 um in one guard ring, a dummy on VSS at each end (dummy, R1, R2, R3, R4, dummy).
- MP1, MP2 and MP3 are four rows of eight 10/4 um units on a 4 x 4 common centroid of their drain stripes, with a dummy finger on VDD closing each end of a row. N-tap strips run between the rows, because the end taps alone left the middle of a row 21 um from a tap (failure_bias_well_taps.md).
- MN2 is split in two halves of four fingers with MN1's pair between them, so both share one centroid, and MN3's eight fingers form the row above. Both rows end in dummies on VSS.
- The start-up (MS1 to MS3 as one diffusion of three 20 um fingers, MS4, MS5) and the power-down switches with EN's inverter sit at the right and along the top, away from the matched groups.

## Checks

Each drawn cell has a configuration of kind analog:

| Configuration | Cell | Row on the extraction |
|---|---|---|
| signoff/lna_core.toml | lna_core | nf_hi_core, and the planted fault `tests/faults/dac_unit_wrong_group.patch` must fail LVS |
| signoff/bias_cgm.toml | bias_cgm | startup_bias |
| signoff/charter_lna_macro.toml | charter_lna, with its LEF | function_macro |

Each runs KLayout's DRC deck and Magic's full rules on the GDS, extracts it with Magic, matches it against its netlist with Netgen (for the macro, build/netlist/charter_lna.spice, the SPICE top level over the two cells' netlists) and simulates its row at all five corners. The extraction is capacitance only. `make rc` runs the core with wire resistance for the bias point, recorded in rc_extraction.md. Antenna and density rules are not run.
