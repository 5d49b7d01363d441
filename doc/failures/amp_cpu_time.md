# Amp run over its CPU budget

The first amp bench ran with `reltol=1e-4` and a 2 ps step ceiling, and one run at typical passed 4 minutes of CPU time before it was stopped.

## Cause

Both settings shorten every step over the whole 240 ns, and the 1 mm switch and the tapered driver dominate each step.

## Fix

The bench uses the default `reltol` and a 10 ps step ceiling. A 40 ns slice took 18 s instead of 32 s. The integration method later moved from gear to trapezoidal, because gear stopped on a too-small step at fast_cold just after reset, and a whole run at typical now takes about 150 s of CPU time (one thread, timed on the run's deck outside signoff).
