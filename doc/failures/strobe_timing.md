# Strobe fell far ahead of turn-on

With the strobe taken from a replica of the third driver stage alone, the calibration cleared every bit and ended at code 0, with the drain at 0.72 V at turn-on (amp bench, typical, schematic).

## Cause

The detector's track-and-hold samples the drain about 50 ps before the strobe's falling 0.7 V crossing (detector_timing bench, typical), because the hold switch's resistance rises while its gate falls. The replica of stage 3 falls with the third stage, about 80 ps before the gate crosses the switch threshold, so the detector sampled the drain some 130 ps before turn-on, while it was still high.

## Fix

The strobe is now the replica of stage 3 followed by two sg13_hv inverters on vdrv (40/16 um each). Its falling crossing sits 55 to 60 ps after the gate's threshold crossing at typical, which puts the effective sample a few picoseconds before turn-on. The amp bench then settled at code 14 with -0.10 V at turn-on (von_ratio 0.12) before the switch and load changes noted in the README.
