# Shared-antenna level search

## What failed

The first shared-antenna bench searched RFIN's DC level under a +10 dBm transmitter with EN low. Each trial held RFIN at a level for the operating point, released it at 1 ps with the 4.7 nF board capacitor in place, ran 7 RF periods and averaged the board capacitor's current over the last 3. False position moved the level until that current was under 0.2 uA. The levels it found were 1.03 to 1.44 V at the five corners, 0.3 to 0.7 V above the keeper's level, and the read run that followed still carried 1.7 to 5.1 uA in the capacitor. The RFIN peaks built on those levels reached 2.38 V, so the record could not say whether the gate oxide behind RFIN stays within the kit's range.

## Cause

The circuit was not at fault. When the drive starts, the gate capacitance on RFIN (about 700 um of M1 and M_bottom) moves to a new average charge, and KEEP takes about 20 periods to follow. Four periods of settling measured that start-up charge, tens of microamperes at first, and not RFIN's DC balance, so the search walked away from the keeper's level. The read run that followed started from the level found, and the current it carried was then largely real. RFIN sees 245 kohm down to the keeper at tt (a DC sweep of a current into RFIN with EN low, extracted), so 1.29 V, 0.55 V above the keeper, draws 2.2 uA.

A schematic run at tt held the board capacitor as a fixed 0.74 V source for 1.5 us, and node B, KEEP, D1 and OX kept their averages within 0.3 mV from one 200 to 300 ns window to the next. That pointed to the fix.

## Fix

The RF runs now hold the board capacitor as a DC source, which 4.7 nF is at 868 MHz (0.04 ohm), and the search moves its voltage. Each run settles for 24 periods and reads 8. Every average is taken by the trapezoidal rule on the simulator's own time points. A fixed-source run of 60 periods at tt on the extraction (deck not kept) then gave 0.0027, 0.0028 and 0.0032 uA over three successive windows of 10 periods after the first 20, and -38.6 uA over the first 10. The bench also reads RFIN's DC resistance in power-down (rfin_off_kohm), and the search ends when the remaining current through it would move the level by less than 20 mV. `make antenna` writes the record at every corner and at ff, 85 C, 1.98 V (doc/shared_antenna.md).

## A second stop

The first runs of the new search at every corner stopped at ff_hot, with "Timestep too small" at the internal node of the pad's diode to VSS. The level was 0.8454 V, and RFIN's negative peak turned close to 0.1 V below VSS. Copies of that deck stopped the same way with Gear integration and with a 4 ps bound, and so did 0.8444, 0.8484, 0.8514 and 0.8544 V, while 0.8464 V ran.

The kit's sky130_fd_pr__diode_pw2nd_05v5_esd alone, driven behind 25 ohm so that its forward peak lies between 0.1 and 0.2 V, stops at tt and at ff_hot alike. At ff_hot with a peak of 0.105 V, none of method=gear, xmu=0.4, trtol=1 or 50, reltol=1e-4 or 1e-2, abstol=1e-10, gmin=1e-10, chgtol=1e-16 or 1e-12, itl4=200 or cshunt=1e-16 changed that. A DC sweep of the same diode at ff_hot shows why: its charge rises by 0.36 fC for each 5 mV up to 0.100 V forward, and by 1.21 fC from 0.100 to 0.105 V. That step of about 0.84 fC sits where the sidewall's depletion charge changes form (fc times php, 0.5 times 0.2 V), and Newton's method cannot settle a node that turns on it.

The fixture keeps the kit's diode. The bench runs a stopped level again 10 and then 20 mV to either side and fails if all five stop. The search's end is set as a level for the same reason: a level that ran within 20 mV of the settled one is taken, so the search need not land inside the band that stops.
