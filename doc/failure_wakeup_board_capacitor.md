# Wake-up with a 10 nF board capacitor

## What failed

With the keeper in place, the wake-up bench was first run with the 10 nF board capacitor that the plan named as the largest, after 2 ms of power-down entered from the running state. On the schematic at tt (`signoff sim signoff/charter_lna.toml wakeup --schematic --corner tt`), every branch current came within 2% only 6.41 us after EN rose, against the row's 5 us. I_top was the slowest branch, with I_bottom at 4.25 us and the supply current at 4.05 us. The gain 5 us after the edge was within 0.004 dB of the reference, so the RF path itself was back.

## Cause

RFIN's DC level is held by M1's own loop through Rf, and the board capacitor sits between RFIN and the 50 ohm source. Seen from the capacitor, RFIN is the matched input, 50 to 80 ohm down to DC, so the capacitor's charge settles with a time constant of C (Rs + Rin), about 1.3 us for 10 nF. In power-down the keeper holds RFIN 40 to 130 mV below its running level, depending on the corner (KEEP is a low-current replica of M1's Vgs, not a copy of the running level). I_top = I_bottom - I_par turns each 0.2 mV of error at RFIN into about 2% of I_top, so the capacitor must settle through five or six time constants after the bias itself has come up. A copy of the bench's deck with RFIN and node B saved showed RFIN at 772 mV before the edge, 798 mV 2 us after it, 812 mV at 4 us and 814 mV at the end (tt, schematic).

A keeper accurate to a few millivolts at every corner would be needed to wake up from 10 nF within 5 us. A replica cannot do that, and a sampled copy of the running level would have to hold on an on-chip capacitor against the junction leakage of MPL and M1C at 85 C.

## Fix

The datasheet's board capacitor range is 1 to 4.7 nF, and the wake-up rows run at 4.7 nF (`LARGEST_BOARD_CAP` in charter_lna/deck.py, which the shared-antenna bench uses too). The same copy of the deck gave 2.89 us at 2.2 nF and 3.98 us at 4.7 nF on the schematic at tt. The extracted figures at every corner are the wake-up rows of `signoff run signoff/charter_lna.toml`.
