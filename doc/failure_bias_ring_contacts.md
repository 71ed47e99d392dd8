# Resistor guard ring contacted on all four sides

## What failed

With the res_high_po_1p41 group drawn by the kit's generator as `guard 1 viagb 100 viagt 100 viagl 100 viagr 100`, Magic's full DRC reported mcon.1, mcon.2 and met1.1 errors at the four corners of the guard ring.

## Cause

The generator draws each side's metal1 contacts as a separate strip, and where the side strips meet the top and bottom strips the corner pieces are narrower than a contact and closer than the contact spacing.

## Fix

The ring is contacted on its top and bottom sides only (`viagb 100 viagt 100`), which the generator draws cleanly. The dummy resistors, R1's VSS end and the VSS strap all reach the ring there, so the left and right sides need no metal.
