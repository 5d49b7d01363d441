# Switch driver

The driver is a chain of four sg13_hv inverters on vdrv from the buffer output to the switch gate. The fanout from stage to stage is near 2, and the PMOS is three times the NMOS in the first three stages so that the rise keeps pace with the fall at ss and 105 C. The final stage is skewed toward its NMOS, because the switch carries its largest current just before it turns off. The strobe for the detector comes from a replica of stage 3, driven by the same node n2, followed by two inverters that restore the polarity of n3. It is high while the switch is off and falls shortly before the switch turns on.

| Stage | PMOS / NMOS (um, L 0.45 um) | Load |
|---|---|---|
| 1 | 82 / 28 | stage 2 (240 um of gate) |
| 2 | 180 / 60 | stage 3 and the strobe replica (532 um) |
| 3 | 315 / 105 | final stage (780 um) |
| 4, final | 480 / 300 | switch gate (1000 um) and 60 fF of strap |
| strobe replica | 80 / 32 | strobe inverters (56 um) |
| strobe inverters | 40 / 16, 40 / 16 | detector strobe inputs and 7 fF of wire |

## Where the vdrv power goes

A scratch copy of the driver bench gave each block and each driver stage its own vdrv source (schematic cells, 0.8 V drain, 20 nH choke, code held at the zero-voltage point). It was run once at typical and once at slow_hot, and is not part of CI.

| vdrv load | typical, code 17 (mW) | slow_hot, code 19 (mW) |
|---|---|---|
| buffer | 0.86 | 0.52 |
| driver stages 1 and 2 | 6.16 | 3.56 |
| driver stage 3 | 6.56 | 4.18 |
| final stage | 8.66 | 6.06 |
| strobe replica and inverters | 1.97 | 1.48 |
| detector latch clock | 0.23 | 0.17 |
| bank gates | 0.00 | 0.00 |
| total | 24.4 | 16.0 |

The final stage draws 4.7 pC per cycle at typical (8.66 mW at 2.0 V and 915 MHz). Its load, the switch gate with its Miller charge, the stage's own drains and the strap, takes about that much, so its shoot-through is small. Most of the driver's power is the charge of the chain itself, whose gates add up to 1.55 times the gate width of the switch. Separate PMOS and NMOS pre-drivers for the final stage were tried in the same scratch bench. With the 11.95 nH choke of the first circuit they raised the vdrv power at typical by 2.7 to 3.9 mW and left the drain efficiency at the zero-voltage code at slow_hot within 0.1 point of the single pre-driver (33.3 to 33.4%), so they were not kept.

## Final stage skew

The drain efficiency was taken at the zero-voltage code, found by interpolating three held codes, in the same scratch bench (schematic cells, 0.8 V drain, 20 nH choke, a 16 um fixed capacitor in the bank).

| Final stage (PMOS / NMOS) | Efficiency, typical | Efficiency, slow_hot | Fall at slow_hot | Rise at slow_hot | Duty at slow_hot | Pout at slow_hot and 0.7 V |
|---|---|---|---|---|---|---|
| 520 / 260 | 42.0% | 35.4% | 143 ps | 160 ps | 52.2% | 4.40 dBm |
| 480 / 300 (kept) | 42.7% | 36.0% | 135 ps | 167 ps | 49.1% | 4.22 dBm |
| 440 / 340 | 43.1% | 36.2% | 130 ps | 176 ps | 47.4% | about 4.1 dBm |

A faster fall shortens the time in which the switch carries its peak current with a partly closed channel. The cost is a slower rise, which shortens conduction and the output power. We kept the middle skew, because the output power at slow_hot and 0.7 V has to stay clear of 4 dBm after extraction. The rise at slow_hot is now further from the project's 150 ps row (see `doc/failures/driver_rise_slow_hot.md`), and the fall has its own row of at most 150 ps.
