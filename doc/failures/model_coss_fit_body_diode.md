# Output capacitance fit failed at fast_cold, 105 C

The first record run at fast_cold stopped with "capacitance fit leaves 1.1% rms error". The fits of Coss(v) and Cgd(v) then took the model switch deck's drain ramp from -0.25 to 3.6 V, and at 105 C with ff devices the error sat at the low end of the ramp, 16% at -0.25 V for Coss and 11% for Cgd.

## Cause

Below ground the switch's body diode conducts, and at 105 C its current is large enough that the ramp's current over the slope is no longer a capacitance. The junction curve cannot follow it.

## Fix

The fit range starts at 0 V (`RAMP_RANGE` in `dialtune/model_bench.py`), and below the range the fitted curve is held at its 0 V value. Refitted from 0 V, the ramps of the typical, slow_hot and fast_cold record runs gave a worst error of 0.30% (slow_hot, 105 C, Cgd), against the 1% that the fit accepts. The model has no body diode, which doc/model.md names as the reason its drain at turn-on does not follow the transistors below ground.
