# The redesigned detector failed the slow corners once drawn

The redesigned detector (strobe from a replica of the switch's turn-on, second hold, one decision per tick; doc/detector.md, "Redesign") was drawn, DRC clean and LVS matched through `signoff run signoff/dialtune_detector.toml --only drc,lvs`, and the amp bench was run on its extracted netlist with `signoff sim` at each corner's own supply.

| Driver replica | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| stage 3 at 60/20 um, threshold device 30 um | code 13, -110 mV | code 0, -123 mV | code 12, -185 mV (0.264 of vdd) | code 11, -24 mV |
| stage 3 at 40/14 um, threshold device 20 um | | code 0, -134 mV | | |
| as above, strobe pull-up released later (pre NMOS 1 um, 2.5 um, or pull-up 8 um) | logic never ticks | logic never ticks | | |

Cause, from the detector_timing bench on the extracted cell: the drawn wiring slows the vlog clock. clkin rises 262 ps (typical) and 447 ps (slow_hot) after the strobe falls, against about 130 and 220 ps in the schematic. The transfer window, which ends three gate delays after clkin rises, then runs past the strobe's rise at the slow corners, so held2 takes part of the next tracked swing and every decision reads 1. Releasing the strobe's pull-up later kept the window inside the hold phase, but then the level shifter no longer flipped at slow_hot and the logic's clock stopped.

Two offset samples at typical in the schematic prototype (detector_offset, seeds of the sign-off run) gave -136 and -208 mV against 87 mV without mismatch, so the loop's mismatch run at typical, a locked row that is met today, would not hold either.

Because the slow_cold turn-on voltage and the mismatch run are locked rows that the present detector meets, the redesigned cell is not in the main line yet. Next steps: a vlog clock whose drawn load is split (one buffer for the transfer switches, one for the retiming), the transfer window ended from a vdrv-domain edge that precedes the strobe's rise, and the offset split by device group on the redesigned cell.
