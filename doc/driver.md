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

## Input buffer and conduction duty

The chain is fed by the self-biased buffer, a 63/23 um sg13_hv inverter with a 10 kohm rhigh feedback resistor and a 1.35 pF coupling capacitor. The buffer's output must reach both rails within a half period at ss, 105 C and 1.8 V. When a node stops short of a rail, the next edge starts from wherever the last swing ended, so a small skew from one stage grows in the stages behind it. With the earlier 33/11 um buffer the output ran as a triangle from 0.19 to 1.66 V at slow_hot, and mismatch spread the conduction duty over 40.5 to 53.2% in 12 samples (driver bench). The larger buffer swings from 0.01 to 1.86 V there, and the same samples stay within 48.7 to 51.1% (doc/failures/duty_mismatch_slow_hot.md). Its 2.7:1 ratio centres the duty at slow_hot.

| Corner | Duty | Rise, 20 to 80% | Fall, 80 to 20% |
|---|---|---|---|
| typical | 52.2% | 136 ps | 83 ps |
| slow_hot | 50.2% | 178 ps | 117 ps |
| slow_cold | 48.5% | 145 ps | 86 ps |
| fast_cold | 52.7% | 106 ps | 65 ps |

The figures are from the driver bench (`signoff sim signoff/dialtune.toml driver`, drawn switch, schematic buffer and driver).

## Where the vdrv power goes

A scratch copy of the driver bench gave each block and each driver stage its own vdrv source (schematic cells, 0.8 V drain, 20 nH choke, code held at the zero-voltage point). It was run once at typical and once at slow_hot, with the earlier 33/11 um buffer, and is not part of CI. The 63/23 um buffer raises the whole amplifier's DC power at typical by 0.37 mW, to 37.63 mW (amp bench).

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
