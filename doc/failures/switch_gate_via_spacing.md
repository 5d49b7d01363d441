# Switch gate bar too close to the strip Metal2

The first switch layout placed the kit's 40-finger device with its default gate vias and the gates joined (`conn_gates 1`). The kit's DRC deck reported 82 M2.b errors (Metal2 space 0.21 um), one at each end of every strip.

## Cause

With gate vias on, the generator draws a Metal2 bar over each poly contact row, 0.29 um tall. With source and drain vias over the full strip, the Metal2 of every strip ends only 0.105 um from that bar.

## Fix

The generator now draws the poly rows with Metal1 only (`viagate 0`), and the guard ring is moved 3 um away from them (`set_y_to_guard 3`). The script draws its own Metal1 and Metal2 gate straps 2.6 um wide in that space, with the Metal2 kept 0.21 um below the ends of the strip Metal2.
