# The vlog clock from an hv inverter was too slow

These runs are of the redesigned detector, which is not in the main line yet (doc/detector.md, Redesign). The detector's vlog clock was an sg13_hv inverter on vlog with the strobe at its input, as in the drawn cell before. Its PMOS only conducts once the strobe is below vlog less its threshold, with 0.3 V of overdrive at ss and 1.08 V, so clkin rose 220 ps (typical) to 440 ps (slow_cold) after the strobe fell (scratch runs, 30 ps strobe edges). A transfer window timed from that edge ran past the strobe's rise at slow_cold.

Fix: a level shifter. An inverter on vdrv makes sb, and two sg13_hv NMOS driven with the full vdrv swing (by sb and by the strobe) pull down the two sides of a cross-coupled lv PMOS pair on vlog. clkin now rises 80 to 220 ps after the strobe falls over the four corners, and the window uses that edge directly.
