# Model's driver deck stopped at -40 C with the detector attached

To give the model the detector's effective sampling instant, the model's driver deck (`benches/model_driver.sp`) once carried the detector on the drain and strobe, with its hold nodes saved. The clean runs at typical, slow_hot and fast_cold passed, but in CI the planted half-fingers switch fault stopped the model bench at typical: the deck's operating point at -40 C did not converge ("timestep too small", singular matrix at inner nodes of the extracted detector), so the fault gave an error instead of failing its row.

## Cause

The deck starts with vdd and vdrv on in the operating point, so that the buffer's coupling capacitor starts charged. With the detector attached the operating point holds the StrongARM latch and the open hold switches, whose inner nodes of the extracted cell have no DC path, and Newton's method found no solution once the drain's bias moved with the smaller switch. Ramping vlog in 1 ns was not enough.

## Fix

The driver deck again loads the strobe with a small MIM capacitor in place of the detector, as before. The sampling instant was only reported, because the model's search decides on the drain at turn-on, and its figures (21, 30 and 60 ps after turn-on at typical, slow_hot and fast_cold, from the record runs with that deck) stay in doc/model.md as a record of that version. The model's amplifier deck keeps the 1 ns vlog ramp.
