# The transfer switch next to the first hold carried the tracked swing

These runs are of the redesigned detector, which is not in the main line yet (doc/detector.md, Redesign). In the first amplifier runs of the new detector, the second transfer switch of each side was gated by clkin on the held side and by `xfer` on the held2 side. The loop cleared every bit at typical and ended at code 0 (amplifier, scratch run at typical).

Cause: clkin falls about 300 ps after the strobe rises, so the held-side switch stayed on while the first hold was tracking the drain swing. The node between the two switches took the tracked swing, several hundred mV and different on the two sides, and emptied it into held2 when `xfer` opened.

Fix: the two switches were swapped. `xfer` now gates the switch on the held side. It is up from the tracking half period before the transfer, so the middle node follows the first hold, and the clkin switch next to held2 opens the share. In the other cycles the middle node only meets held2, which is cleared or already decided. The drawing and the schematic were changed together, and DRC and LVS were rerun (signoff, dialtune_detector, drc and lvs).
