# Gated first hold coupled the tap swing into one side

These runs are of the redesigned detector, which is not in the main line yet (doc/detector.md, Redesign). A first version kept the first hold open for a whole carrier cycle during the transfer, with an lv NMOS in series with each hold switch that an enable turned off for that cycle. In the decision bench (driver and detector, held drain levels, scratch runs at typical) every transfer added 17 mV to the held2 difference.

Cause: while the series switch was off, the tap behind it still swung with the drain on the drain side and stayed still on the replica side, and the switch's drain-source capacitance coupled that swing into the held node on one side only.

Fix: the first hold is left as it was, and the transfer happens in a short window inside the hold half period, from the clkin rise until `xfer` falls three gate delays later. The window closes 100 ps or more before the strobe rises at every corner (clock bench, scratch runs).
