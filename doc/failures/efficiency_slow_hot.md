# Drain efficiency at slow_hot

The specification's drain efficiency of at least 35% at 0.8 V was missed at slow_hot (33.9%) by the first circuit, and met at typical (43.0%), slow_cold (41.1%) and fast_cold (47.4%), all from the whole sign-off run on the schematic. Three attempts did not close it. The fourth, a change of the load network and the bank, did (see the end of this note).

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

## Fourth attempt: met

A scratch copy of the driver bench with a probe on every supply and on the switch, bank and detector drain currents (schematic cells) split the loss at slow_hot and 0.8 V. Driver changes alone did not help: at the zero-voltage code, a faster fall moved that code and left the efficiency within 0.1 point, because most of the loss that falls while the gate falls is conduction at a partly closed channel, and the switch's output capacitance charges in the same interval. Even an ideal gate with 25 ps edges gave only about 37% at slow_hot with the 11.95 nH choke. The network was the larger lever:
- The choke's ripple current cost more than its DC drop. A 20 nH choke (7.67 ohm at Q 15) raised the efficiency at slow_hot by about 2 points in the scratch bench, at 0.2 dB of output power.
- Switched bank capacitance is lossy at ss and 105 C (a Q near 15 with 22 um switches). The switches were doubled and the fixed capacitor cut, first to 14 um and then to 9 um to keep the zero-voltage code inside the range at the fast and hot crossings.
- The final driver stage went from 520/260 um to 480/300 um (doc/driver.md).

| Attempt | Change | Efficiency at slow_hot, 0.8 V | Source |
|---|---|---|---|
| 4 | 20 nH choke, 44 um bank unit switches, 9 um fixed capacitor, 480/300 um final stage | 38.6% | amp bench, drawn switch and bank extracted, buffer, driver and detector schematic |

The extracted switch is simulated finger by finger with the kit's post-layout setting, and it alone raised the typical efficiency from 43.0% to 46.0% in one amp run. Part of the margin at slow_hot comes from that, so the schematic-only figure is lower (about 36% in the scratch bench).
