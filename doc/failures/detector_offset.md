# Detector offset sigma above 25 mV

The specification allows an untrimmed detector offset sigma of 25 mV referred to the drain. Over 30 fixed-seed mismatch samples the detector reads 29.4 mV at typical and 40.9 mV at fast_cold (detector_offset bench, schematic, at the commit that adds this note). It reads 25.6 mV at slow_hot and meets the row at slow_cold only (16.5 mV).

## Cause

The spread comes from the StrongARM, not from the divider. With mismatch on one device group at a time (the kit's `mm_ok=0` on every other instance) and the settled offset bench, the 30 samples at typical give these sigmas on the landed circuit (commit 468a918 with the settled bench):

| Group | Devices | Sigma at the drain |
|---|---|---|
| Input pair | M8, M9 | 25.0 mV |
| Regeneration and reset | M7, M10 to M17, M40, M41 | 31.3 mV |
| Track-and-hold | M1, M2, C9, C10 | 6.3 mV |
| Divider, 1 x 8 um rhigh units | R1 to R8, C1 to C8 | 8.9 mV |

The groups do not add in quadrature (the whole cell gives 30.0 mV), so the decision is not linear in the mismatch, but the order is clear. A 5 mV source in series with the gate of M8 moves the offset by 21.5 mV, so the drain reaches the latch with a gain of 0.23. The pair's 25 mV is therefore about 5.8 mV at the latch, against 2.1 mV expected from its threshold mismatch alone.

The rest is the kit's length mismatch. The lv MOS models draw a length error of 2 nm (one sigma) on every device, independent of its area. On 0.18 um that is 1.1% of the current factor, and on 0.13 um it is 1.5%. The StrongARM's tail is a switch, so the input pair evaluates with its gates near 0 V and its sources near vlog, with an overdrive of about 0.7 V at typical and more at fast_cold. A current-factor error then costs half the overdrive times its size, about 5 mV on the pair. The latch devices add their own, divided by an integration gain near 1 at this overdrive. This is why fast_cold, with the largest overdrive, is the worst corner and slow_cold the best.

## Attempts

1. Larger divider resistors and a trimmed bottom capacitor. The rhigh units went from 1 x 8 um to 2 x 16 um, which brings the divider group alone from 8.9 mV to 4.1 mV (typical, 30 samples, before the trim). The bottom trims C4 and C8 went from 2.9 to 4 um for zero tap error at typical and 0.8 V (doc/detector.md). The whole cell then gives 29.4 mV at typical (mean 22.1 mV), 40.9 mV at fast_cold, 25.6 mV at slow_hot and 16.5 mV at slow_cold. This is the design as it stands.
2. A longer input pair, 12 / 0.35 um, for a smaller length error. The polarity bench then reads decision_margin_ps 720 ps and decision_hold_ps 307 ps at typical, but at slow_cold the held decision at -20 mV reads 1 (detector_polarity, no mismatch). The offset was not measured, because the cell misses a row it meets today.
3. Longer regeneration devices, M10 to M13 at 0.25 um. At slow_cold the held decision at -20 mV again reads 1. With both changes and 0.4 um regeneration devices the latch decided nothing at typical.

## What stands in the way

At slow_cold the latch has no time to spare. The StrongARM is held in reset until the latch clock falls, about 270 ps after the strobe's falling 0.7 V crossing, and the SR latch flips 750 to 800 ps after that crossing, against the next reset at about 770 ps (detector_polarity, slow_cold). Every change that lowers the offset (longer devices, a weaker tail, a lower overdrive) slows the latch, so it first needs a longer evaluation window. The release of the reset can follow the strobe itself, with the reset devices in series with strobe-gated ones, which gains about 250 ps at slow_cold without moving the reset's start. The decision then comes earlier, so the hold margin at fast_cold (175 ps against 100 ps) has to be checked and the decision path may need delay.
