# idac5 switches drawn with nf abort at ss

## What failed

The drain-side switches of idac5 were first drawn as one device per bit, with one 1 µm finger per unit of the bit (MS2 was W=4 L=0.15 nf=4). The code bench (`benches/idac5_codes.sp`, schematic) ran at tt and ff_cold, but every operating point at ss_hot and ss_cold aborted with:

```
Fatal: Pclm = -0.0686356 is not positive.
Fatal error: detected during BSIM4v5.5.0 parameter checking for
    model xdut.xms2:nshort_model.24
```

## Cause

The kit's nfet_01v8 is a set of binned models. ngspice picks the bin from the total width W of the instance (nshort_model.24 covers 3 to 5 µm at L=0.15), while BSIM4 computes the size-dependent parameters from the finger width W/nf. MS2 was therefore evaluated at 1 µm with the coefficients of the 3 to 5 µm bin, and at ss the extrapolated pclm went negative.

The hazard is not limited to ss or to this width. A sweep of a single nfet_01v8 at L=0.15 over finger widths from 0.42 to 3 µm and nf of 1, 2, 4 and 16 (schematic level, ss_hot, tt and ff_cold) found failing combinations at every one of the three corners, for example 16 fingers of 0.42 µm at tt and ff_cold. Every single-finger device in that sweep ran.

## Fix

Each switch is now a single-finger W=4 L=0.15 device per unit of its group, repeated with mult (MS4 is 16 copies, MSON 24). Bin selection and evaluation then see the same width, every path runs at the same current density, and the bench runs at all four corners.

Note that the layout will draw these copies as fingers. The extracted netlist must be checked for the same failure once it exists.
