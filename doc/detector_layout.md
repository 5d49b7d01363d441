# Detector layout

`layout/dialtune_detector.tcl` draws the detector as it stands in `doc/detector.md`, 54.8 x 84.4 um (`doc/dialtune_detector.png`). The divider and its replica sit at the top, each leg in identical 8 x 8 um cap_cmim units in two mirrored columns, with the 2 x 16 um rhigh units in one interleaved row and dummies at both ends. The hold switches and hold capacitors follow as mirrored pairs, then the StrongARM with its input pair and cross-coupled pairs common-centroid with dummies, and the NAND latch and clk path at the bottom.

The drawing is not signed off yet, and the amplifier still simulates the detector's schematic:
- In a run of `signoff` on a configuration of kind analog outside CI (four locked corners, the held decision at +20 and -20 mV), DRC found no violation and LVS matched 59 devices and 7 ports against the schematic without its wire estimates C11 to C15.
- The extracted cell carries 298 fF of wiring. With it the polarity bench gave no value at two of the four corners, slow_hot among them, because the latch did not settle inside its window.
- So the configuration is not committed, the schematic keeps its wire estimates, and `detector_layout` stays open in `signoff/pending`. The wiring on the latch nodes has to come down, or the latch must get a longer evaluation window, before the cell can be signed off.
