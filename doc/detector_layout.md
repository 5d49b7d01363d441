# Detector layout

`layout/dialtune_detector.tcl` draws the detector as it stands in `doc/detector.md`, 54.8 x 92.9 um (`doc/dialtune_detector.png`). The divider and its replica sit at the top. Each leg is built from 8 x 8 um cap_cmim units in two mirrored columns, and the 2 x 16 um rhigh units lie in one interleaved row with dummies at both ends. The hold switches and hold capacitors follow as mirrored pairs, then the StrongARM with its input pair and cross-coupled pairs common-centroid with dummies, and the NAND latch and clk path at the bottom.

Every signal track runs between two supply tracks, and the two sides of each differential pair have links of the same length and cross the same tracks. The extracted wiring is then balanced to within 0.2 fF on held and holdr (21 fF each), the legs (17.4 fF) and the outputs (10.5 fF).

The taps carry about 23 fF of wiring each to vss, which is more than the 4 um trims that compensated the schematic's divider. The trims are gone, and the top leg is 8.12 um instead of 8 um. This puts the tap error at -2.8 mV at typical and 0.8 V (detector_divider, extracted), against +69 mV with the trims still drawn.

## Sign-off

`signoff run signoff/dialtune_detector.toml` finds no DRC error and an LVS match, and the amplifier simulates the extracted cell in every bench. The polarity rows give no value at slow_hot and slow_cold, because the latch does not settle inside its window there (doc/failures/detector_slow_decision.md). Those rows are listed in `signoff/pending`. The amplifier's rows are met at the four corners with the extracted detector.
