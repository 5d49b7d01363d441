# Strobe from the replica gate did not fall until well after turn-on

These runs are of the redesigned detector, which is not in the main line yet (doc/detector.md, Redesign). The first strobe of the redesigned detector was an inverter on a replica of the final stage: an sg13_hv NMOS of the switch's length (the threshold device) pulled the strobe down when the replica gate rose, and a PMOS on the same replica gate pulled it up. In the lead bench (driver, switch and detector, drain ramp at the detector, scratch runs) the strobe crossed 0.7 V 70 to 85 ps after turn-on at typical and fast_cold.

Cause: the PMOS fought the threshold device until the replica gate was 0.5 V above the threshold, and the replica gate's rise coupled through the threshold device's Cgd onto the strobe, which had to be discharged first. A pull-up gated by n2, one stage earlier, removed the contention but turned off two stage delays before turn-on, so at slow_hot the strobe only reached 0.16 to 1.2 V in the window that was left.

Fix: the pull-up MP8 is gated by `pre`, a small inverter on the replica's own stage-3 output n3r, so it turns off a few ps before the replica gate rises and on again as it falls. The replica (stages 3 and 4 from n2, lightly loaded) makes the lead. The strobe now reaches vdrv every cycle and falls in about 50 ps.
