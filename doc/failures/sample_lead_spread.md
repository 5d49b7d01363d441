# The sampling lead spreads over 25 ps across the corners

These runs are of the redesigned detector, which is not in the main line yet (doc/detector.md, Redesign). The hold should open a known lead ahead of the switch's turn-on, 0 to 20 ps with about 5 ps of spread over the corners. The lead was measured in scratch copies of the lead bench (driver, switch and load at code 16, the detector's drain driven by a 4 V/ns ramp whose zero crossing moves 4 ps a cycle, and cycles with 0 V at the sample that give the hold's error, which is removed). The detector was the schematic prototype of the present cell. Figures are the lead in ps at typical, slow_hot, slow_cold and fast_cold, positive when the sample is early.

| Attempt | Change | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| 1 | replica stages 3 and 4 at 40/14 and 40/16 um, strobe into the detector's 8/2 um inverter and a 6 um level-shifter NMOS | -5.0 | 3.2 | 11.8 | -12.6 |
| 2 | replica stage 3 at 60/20 um | 9.2 | 29.8 | 32.2 | -8.5 |
| 3 | as 2, strobe load cut to a 4/1 um inverter and a 3 um NMOS (kept) | 12.8 | 33.3 | 35.5 | -5.4 |
| 4 | as 3, threshold device MS1 at 40 um | 4.8 | 23.3 | 24.9 | -11.3 |

Every change moves the slow corners more than fast_cold, so the spread stays between 24 and 41 ps. The slow corners sample early because the replica gate rises faster than the loaded switch gate and crosses the higher ss threshold sooner, while at fast_cold the strobe's fall from its overshoot above vdrv takes longer than the replica's lead. Attempt 3 was kept, because with it the amplifier's loop ended within 47 mV of zero at all four corners in the same scratch setting, against -81 mV at fast_cold with attempt 1. The lead row stays pending with the figures of the sign-off run.

Next steps that were not tried: a replica gate loaded so that its slope matches the switch gate's at each corner, and a strobe pull-up that does not let the strobe rise above vdrv before it falls.
