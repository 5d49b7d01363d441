# Drain efficiency at slow_hot

The specification's drain efficiency of at least 35% at 0.8 V is met at typical (43.0%), slow_cold (41.1%) and fast_cold (47.4%), and missed at slow_hot (33.9%). These figures are from the whole sign-off run on the schematic, with the present design (attempt 3 below). The row stays in `signoff/pending`.

## Attempts

| Attempt | Change | Efficiency at slow_hot, 0.8 V | Calibrated code | Drain at turn-on |
|---|---|---|---|---|
| 1 | 1.0 mm switch, loaded Q of 4 (present design) | 31.8% | 12 | -0.18 V |
| 2 | 1.3 mm switch, all else as attempt 1 (scratch netlist, not kept) | 31.3% | 8 | -0.24 V |

A wider switch did not help, so the switch's Ron at 105 C is not the main loss. Both runs calibrated low, with the drain below ground at turn-on, which points at the detector's early sample at slow_hot (see the turn_on_voltage row).

A 30 ns run at fixed codes 8 to 24 (a scratch copy of the code-sweep bench at slow_hot and 0.8 V) gave efficiencies rising from 24% to 30% with code, beyond the zero-voltage code. We read this with care, because that run started from the operating point and its Pout (4.5 dBm) is below the amp bench's 5.9 dBm at the same corner, so it was not settled. It still suggests that with Q-15 inductors the best efficiency lies above the zero-voltage point, which the model will have to show.

A third attempt widened the detector's hold switches from 4 to 8 um, which moved the sample close to turn-on at slow_hot. The loop then calibrated at code 16 with the drain at +0.03 V at turn-on, and the efficiency at slow_hot and 0.8 V rose to 33.9% (whole sign-off run, schematic), still short of 35%.

| Attempt | Change | Efficiency at slow_hot, 0.8 V | Calibrated code at 0.7 V |
|---|---|---|---|
| 3 | 8 um hold switches in the detector, 1.0 mm switch | 33.9% | 16 |
