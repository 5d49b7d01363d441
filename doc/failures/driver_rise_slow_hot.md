# Final driver stage rise at slow_hot

The project's own row asks for a 20 to 80% rise of at most 150 ps at the switch gate at every corner, the figure that the output-power budget at slow_hot was built on. It is still missed at slow_hot. Each attempt below is from the driver bench on the schematic.

| Attempt | Final stage (PMOS/NMOS) | Front of the chain | Rise at slow_hot | Rise at typical | Duty at typical |
|---|---|---|---|---|---|
| 1 | 650/280 um, 1.2 mm switch | fanout 2.2, PMOS 3:1 | 164 ps | 108 ps | 53.7% |
| 2 | 520/260 um, 1.0 mm switch | same | 160 ps | 109 ps | 52.4% |
| 3 | 600/260 um, 1.0 mm switch | same | 154 ps | 102 ps | 53.8% |

The gate charge of the switch and the weak sg13_hv PMOS at 105 C and 1.8 V set the edge. Attempt 3 gains 6 ps but lengthens conduction and adds to the driver's power at typical, where the total is already 39.0 mW against 40 mW. We kept attempt 2. Output power at slow_hot is 4.8 dBm with it (amp bench), so the budget line that the row protects still closes. The row stays in `signoff/pending`.
