# Turn-on voltage against code

`make sweep` holds the bank code at each of the 32 values with the logic removed, runs the whole amplifier for 30 ns from its operating point, and takes the drain voltage at the instant the switch gate crosses the switch threshold, averaged over the last 8 carrier cycles. The run below is from the schematic at typical (`signoff sim benches/code_sweep.toml code_sweep --corner typical`), with the 1 mm switch and the loaded Q of 4, and took 4.6 minutes of CPU time.

| Code | Drain at turn-on (mV) | Code | Drain at turn-on (mV) |
|---|---|---|---|
| 0 | -521 | 16 | 38 |
| 1 | -532 | 17 | 86 |
| 2 | -538 | 18 | 139 |
| 3 | -536 | 19 | 185 |
| 4 | -524 | 20 | 237 |
| 5 | -506 | 21 | 281 |
| 6 | -477 | 22 | 329 |
| 7 | -443 | 23 | 370 |
| 8 | -394 | 24 | 419 |
| 9 | -348 | 25 | 458 |
| 10 | -293 | 26 | 500 |
| 11 | -242 | 27 | 536 |
| 12 | -183 | 28 | 578 |
| 13 | -132 | 29 | 611 |
| 14 | -75 | 30 | 649 |
| 15 | -25 | 31 | 680 |

There is one zero crossing, between codes 15 and 16, near the middle of the range, and one bank step moves the drain by about 50 mV there. Above code 2 the voltage rises with every step. Codes 0 to 2 sit on the switch's body-diode clamp and turn back by 17 mV, so the post script reports `monotonic = 0`. This part of the range stays below zero, so it gives no false zero, but the requirement of a monotonic curve is not met at the bottom three codes.

The sweeps at slow_hot, slow_cold, fast_cold and the crossings are not made yet.
