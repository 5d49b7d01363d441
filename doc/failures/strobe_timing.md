# Strobe fell far ahead of turn-on

With the strobe taken from a replica of the third driver stage alone, the calibration cleared every bit and ended at code 0, with the drain at 0.72 V at turn-on (amp bench, typical, schematic).

## Cause

The detector's track-and-hold samples the drain about 50 ps before the strobe's falling 0.7 V crossing (detector_timing bench, typical), because the hold switch's resistance rises while its gate falls. The replica of stage 3 falls with the third stage, about 80 ps before the gate crosses the switch threshold, so the detector sampled the drain some 130 ps before turn-on, while it was still high.

## Fix

The strobe is now the replica of stage 3 (80/32 um) followed by two sg13_hv inverters on vdrv (40/16 um each). Its falling crossing sits 55 to 60 ps after the gate's threshold crossing at typical, which puts the effective sample a few picoseconds before turn-on. The amp bench then settled at code 14 with -0.10 V at turn-on (von_ratio 0.12) before the switch and load changes in doc/failures/power_and_harmonic.md.

## Spread over corners

The hold switches were first 4 um wide. The detector then sampled 48 ps ahead of the strobe's crossing at typical and 85 ps ahead at slow_hot (detector_timing), because the switch resistance at ss, 105 C and a 1.8 V gate stretched the tracking lag. The loop settled three to four codes low at slow_hot, with the drain at -0.18 V at turn-on (von_ratio 0.252 against 0.25). With 8 um switches the sampling delay is 32 ps at typical and 59 ps at slow_hot. One amp run at each corner then gave von_ratio 0.131 at typical (code 17) and 0.049 at slow_hot (code 16).
