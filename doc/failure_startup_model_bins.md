# bias_cgm: start-up devices outside the kit's clean model bins

## What failed

The first weak pull-up of the start-up circuit was a single pfet of 0.5/40. The kit's pfet_01v8 bins stop at L = 20, so ngspice found no model for it. Two 0.42/20 devices in series were tried next, and at both ss corners ngspice stopped in the BSIM4 parameter check (Pclm negative for that bin), so no corner beyond tt and ff_cold ran. Later the 1/1 injector MS5 drew an "Eta0 is negative" warning at ss.

## Cause

The kit's binned fet models are not clean at every size. The narrowest pfet bin at the longest length fails the parameter check at ss, and the short nfet bin used by a 1/1 device carries a negative Eta0 at ss.

## Fix

The pull-up is three 0.5/20 pfets in series (MS1 to MS3), and MS5 is 1/2. Neither draws a warning or error at any of the four corners. The pull-up then carries 0.12 to 0.36 uA after start-up (a copy of benches/startup.sp that also reads the current of MS4, schematic, lowest at ss_cold and highest at ff_cold). Any new long or narrow device should be run once at every corner before it is sized further.
