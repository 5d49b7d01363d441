# The transfer window did not open at the slow corners

The window switches (M54, M55) join the first hold to the second while the first hold is open. The window was first the hv NOR of `latchclk` (the strobe after two hv inverters) and strobe_early (the driver's replica stage, two inverters ahead of the strobe). With the amplifier's own strobes (`detector_window`, real buffer, driver and switch, schematic detector) it peaked at 0.09 V at slow_hot, 0.58 V at slow_cold and 1.09 V at typical, against a 0.6 to 0.7 V threshold, and closed 4 ps before the strobe's rise at fast_cold.

Cause: the strobe-low phase is 500 to 530 ps at the slow corners. latchclk fell 170 to 270 ps after the strobe and strobe_early rose 190 to 260 ps before it, which left no time for a NOR with 4 um series PMOS to rise.

Attempts:
- 12/6 um delay stages and a 16 um PMOS stack: the window still peaked at 0.19 V at slow_hot.
- strobe_early from a 4/2 um inverter on the driver's replica_n, to shorten its lead: the window opened, but closed 190 to 400 ps after the strobe rose.
- Kept: the window is the NOR of the strobe itself and strobe_early, with 16 um series PMOS and 8 um NMOS. The strobe holds it low until the first hold is open, and strobe_early closes it. With 4 um NMOS it opened 26 to 84 ps after the first hold opens and closed 4 ps (fast_cold) to 63 ps before the first hold tracks again (schematic, `detector_window` at the four corners). The 8 um NMOS was rerun at fast_cold only, where it gives 30 and 47 ps. The two delay inverters were removed, and their strobe load went to the NOR.
