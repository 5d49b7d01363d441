# DC power and second harmonic over their limits

The first calibrated run of the whole amplifier at typical gave 40.3 mW of DC power (limit 40 mW) and a second harmonic of -21.9 dBc (limit -22 dBc), with 7.98 dBm out (amp bench, typical, schematic).

## Cause

The faster driver chain drew 25 mW from vdrv, mostly to switch the 1.2 mm switch gate and the final stage's own input. The harmonic came from a loaded Q of 3.5, and the loop settled one or two codes below the zero-voltage code, where the drain waveform is less symmetric.

## Fix

The switch went to 1.0 mm (40 fingers of 25 um), which puts its Ron at about 2.1 ohm, the figure the load network was sized with, and the final driver stage to 520/260 um. The series branch went to a loaded Q of 4 (19.4 nH and 3.09 pF, keeping its excess reactance), which the plan named as the remedy for the harmonic. The next run at typical gave 39.3 mW and -22.1 dBc with 7.89 dBm out. Both rows now pass with little margin.
