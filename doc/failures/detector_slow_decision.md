# Drawn detector gives no decision at the slow corners

With its extracted wiring the detector takes no decision for a drain held at +20 or -20 mV at slow_hot and slow_cold (detector_polarity, extracted, `signoff/dialtune_detector.toml`). It decides correctly at typical and fast_cold. The calibrated amplifier still meets every row at the four corners with it, because the drain moves by far more than 20 mV from one code to the next during the search.

## Cause

At ss and a 1.08 V vlog the StrongARM has little headroom. The tail is an sg13_hv PMOS with its gate on the strobe, and while the reset is still on it holds the tail node near 0.7 V. The legs reach vlog only as the strobe rises, and both outputs then rise together to about 0.45 V, where both cross-coupled pairs sit near their threshold. The outputs then part slowly on the charge left on the tail and legs, and the reset arrives before either output trips its SR-latch inverter. At slow_cold, -20 mV at the drain left the outputs at 0.57 and 0.45 V when the reset came.

The drawing adds 10.5 fF to each output, 17.4 fF to each leg and 16 fF to the tail. The schematic without wire loads already needed 780 ps from the strobe's fall to a settled decision at slow_hot, more than the strobe-low half period, so it had no margin to give.

## Attempts

Each was run on the extracted netlist with the polarity bench at the four locked corners.
1. The first drawing (devices mirrored, tracks unshielded) failed at all four corners. At typical the held nodes were kicked 5 mV apart during evaluation because held and holdr saw different wiring (0.59 and 0.33 fF to the tail, and 1.36 fF from held to the replica tap). The redraw puts every signal track between two supply tracks and gives mirror partners equal links. That fixed typical and fast_cold. It also shows the taps' wiring (about 23 fF each to vss), which now completes the divider's bottom leg in place of the 4 um trims, with a top leg of 8.12 um.
2. Doubling the first latch-clock PMOS and the second latch-clock NMOS, which releases the reset earlier, gave correct decisions at slow_hot, but the rising decision settled a cycle late there and slow_cold still gave none.
3. A 72 um tail (1.5 times) gave correct decisions at both slow corners, but again one decision settled a cycle late, and 96 um failed at slow_hot. A wider tail also loads the strobe, which sets the sampling instant.
4. A second tail PMOS of 16 or 32 um on the latch clock, which keeps the tail on until the reset starts, gave no decision at slow_cold.
5. Resets on the strobe itself read 1 at both signs at the slow corners, because the tail then drains to 0.3 V through the input pair during the reset and has to recharge first.
6. Doubling both cross-coupled pairs did not change the result, because their own capacitance grows with their gain.

## Next step

The latch needs a regeneration stage with its own supply headroom, for example a double-tail comparator whose second stage has a single inverter pair, or a tail that conducts fully at 1.08 V. This also bears on the offset and divider rows, which need a longer evaluation window (doc/failures/detector_offset.md). Until then the polarity, decision-setup and decision-hold rows stay open at slow_hot and slow_cold. The same slow decision moves the sampling instant by -16 and -37 ps between vlog 1.32 and 1.08 V at slow_hot and slow_cold (detector_vlog_shift), and leaves the offset bench without a decision at slow_cold.
