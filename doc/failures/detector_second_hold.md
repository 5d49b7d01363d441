# The second hold's offset took five attempts

The detector takes one decision per tick from a second hold (held2, holdr2) that copies the first hold. These attempts were made on the schematic at typical with `detector_offset` (12 mismatch samples of the sign-off seeds, `signoff sim`), with probe runs of single samples to find the cause. The group split used the kit's `mm_ok=0` on every device outside the group.

| Attempt | Cell | Sigma of offset_mv | What the runs showed |
|---|---|---|---|
| 1 | lv StrongARM straight on held2, tail on `latchrst` | 50 to 70 mV | held2 floats on little more than the pair's gate, so it rose by 0.33 to 0.62 V with the tail as evaluation started, and the pair's mismatch in that kick read as offset. Decisions took 1.3 to 1.9 ns. |
| 2 | as 1, tail always on | 68 mV | the kick moved later (0.13 to 0.34 V as the legs rose) but stayed |
| 3 | always-on preamplifier (6/0.5 um pair, rhigh loads) in front of the StrongARM, one transfer cycle | 30.6 mV | switch group 18 mV, preamplifier and latch group 15 mV (group split) |
| 4 | as 3, sample four cycles long, 48 fF on held2, 36 kohm loads | 21.9 mV | the transfer window never reached the window switch's threshold at typical (see detector_window_runt.md), so this figure did not include a real transfer |
| 5 | as 4 with the window from the strobe and strobe_early | 20.9 mV | first attempt with a full window at every corner, kept |

Cause of attempts 1 and 2: a StrongARM pair whose source steps by most of vlog couples that step into a floating gate, and any mismatch in the coupling is offset. Fix: the preamplifier keeps its tail current and drains still, so held2 sees a pair whose source does not move, and the StrongARM's own offset is divided by the preamplifier's gain of about 6.

Two bench faults were found on the way and mended in `detector_offset.sp`. The first run read its decision at the clk rise on which evaluation started, so it returned the SR latch's operating-point state, and half the samples ended their bisection at +-1 mV. The run now samples from cycle 6 of 16. The stand-in for strobe_early lagged the strobe, so the window stayed open into tracking. It is now an inverter as large as the driver's replica stage, driven 150 ps early.


## Drawn and extracted, not in the amplifier yet

The kept cell (attempt 5, with a stronger clk path) was drawn in `layout/dialtune_detector.tcl`, 57.6 x 126.3 um, DRC clean and LVS matched through `signoff run signoff/dialtune_detector.toml --only drc,lvs`. The pd and pr lines were balanced against every aggressor within 0.015 fF, which took the extracted cell's nominal offset at typical from +32 to +11 mV (`detector_offset`, no mismatch).

Amp bench with `signoff sim` at each corner's own supply:

| Run | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| schematic, code and drain at turn-on over vdd | 16, 0.043 | 25, 0.143 (0.8 V) | 27, 0.193 (0.8 V) | not run |
| extracted, code and drain at turn-on over vdd | 14, 0.113 | 0, 0.159 | 0, 0.228 | 0, 0.088 |
| extracted, drain efficiency at 0.8 V | 45.9% | 30.8% | 36.5% | 45.8% |

The extracted cell misses the locked efficiency row at slow_hot (30.8% against at least 35%), because the loop rails to code 0 there. Cause, from `detector_polarity` on the extracted cell at slow_hot: the retiming flop's output `armed` stays high after `sample` falls, so `transfer` stays high and the StrongARM never evaluates. The cell therefore cannot land, and the amplifier keeps the present detector with every locked row met.

The whole step is kept in `detector_second_hold.patch` beside this note (schematics, layout script, benches, model bench, top level and the sign-off rows and fault it needs), against the commit that adds it. `git apply doc/failures/detector_second_hold.patch` restores it. `detector_second_hold.spice` is its xschem netlist of the detector, written by `make netlists` from the patched schematic.

Next steps:
- Make the flop write at ss, 105 C on the extracted cell, for example with clocked-inverter feedback and clk and clkm taken from separate buffers, and rerun `detector_polarity` at slow_hot and slow_cold.
- Trim the divider's top leg on the extracted cell with `detector_divider` (-28.6 mV at typical and 0.8 V on the schematic).
- Rerun the amp bench at the four corners, the mismatch run at typical and `detector_offset` with 30 samples at the four corners before it replaces the present cell.
