# Power switch

The switch is one sg13_hv_nmos of W 1000 um and L 0.45 um, drawn as 40 fingers of 25 um. Its gate swings from 0 to vdrv, and its drain carries the class E current of about 50 to 60 mA peak and 15 to 20 mA average at a 0.9 V drain supply.

The width is set by the DC power row, not by Ron. The plan had 1.2 mm, but the driver's power grows with the gate capacitance, and 1.0 mm keeps the total at typical at 38.6 mW against 40 mW. At a 2.0 V gate it gives 2.05 ohm, below the 2.2 ohm that the load network was sized for.

The fingers are few and long for two reasons:
- Magic extracts one device per finger, so the number of fingers sets the size of the extracted netlist and the amp bench's run time. With 40 fingers it has 40 transistors.
- Each poly finger is contacted at both ends. With salicided gate poly at 7 ohm/sq, a 25 um finger is 390 ohm end to end, and the 40 fingers in parallel present about 0.8 ohm of distributed gate resistance.

Every point of the active area lies within 16 um of the guard ring, inside the 20 um of rule LU.b.

## Ports

| Port | Layer | Where |
|---|---|---|
| drain | Metal5, on a Metal3 to Metal5 frame | top bar of the frame, 64 x 15 um |
| gate | Metal2 | pad at the lower left, 13 x 2.6 um, below the drain frame |
| vss | Metal5, on a Metal4 and Metal5 bar | bar below the device, 33.6 x 15.3 um |

The cell is 64.1 x 61.5 um (3942 um2). `doc/dialtune_switch.png` shows it, drawn by `layout/picture.py`.

## Layout

`layout/dialtune_switch.tcl` places the device with the kit's generator (`magic::gencell sg13g2::sg13_hv_nmos`, w 25, nf 40) with its guard ring, and draws the straps in the top cell.

- Each source and drain strip has Metal1 and a Metal2 strip with Via1 along its full length, from the generator. Even strips are the source, so the drain has the 20 inner strips (ad 190 um2, as in the schematic) and the source the 21 others.
- The poly rows at both ends of the fingers are strapped by Metal1 and Metal2 bars 2.6 um wide, joined by Metal2 runners over the left and right sides of the ring. The guard ring is moved 3 um away from the poly rows to make room for them.
- Metal3 crosses the strips in nine rows: five source bars of 1.12 um with three Via2 on every source strip, and four drain bands of 4.355 um with ten Via2 on every drain strip.
- The drain bands run out at both ends into side buses, which join above the device. Bus and top bar are 15 um wide, with Metal3, Metal4 and Metal5 stacked through Via3 and Via4 arrays.
- Four source stripes of 7.95 um on Metal4 and Metal5 pick up the source bars through Via3 and run down to the vss bar below the ring.
- The bottom side of the guard ring is stacked up to the vss bar (Via1 to Via3), so the substrate ties all round the device are on vss.

No plate is wider than 30 um in both directions, so none needs slits (rule Slt.c). Magic leaves the thick oxide open over the gate straps, and the ring of oxide left around the guard ring is narrower than rule TGO.f. A `MASKHINTS_THKOX` rectangle over the whole ring closes it (doc/failures/switch_thick_oxide_ring.md).

## Current density

The straps are sized with the maximum current densities of the SG13G2 Process Specification, section 2.15 (11 years at 105 C): 2 mA/um for Metal2 to Metal5 wider than 0.3 um, 0.6 mA for a Metal2 line of 0.2 to 0.3 um, 1 mA/um for Metal1, 0.3 mA per contact and 0.4 mA per Via1 to Via4. These are limits on the average current. We apply them to the 60 mA peak, so every strap has at least three times the margin that the 20 mA average needs.

| Path | Peak current | Needed | Drawn |
|---|---|---|---|
| Drain band, each end (four bands fed from both ends) | 7.5 mA | 3.75 um | 4.355 um of Metal3 |
| Drain frame, each side bus and each half of the top bar | 30 mA | 15 um of one layer | 15 um of Metal3, Metal4 and Metal5 |
| Source stripe, bottom end (four stripes) | 15 mA | 7.5 um | 7.95 um of Metal4 and Metal5 |
| vss bar, each half | 30 mA | 15 um | 15.3 um of Metal4 and Metal5 |
| Source strip between two bars | 0.29 mA | 0.6 mA on 0.2 um Metal2 | Metal2 0.2 um, Metal1 0.3 um beside it |
| Drain Via2 | 60 mA | 150 vias | 800 |
| Source Via2 | 60 mA | 150 vias | 315 |
| Source Via3 to the stripes | 60 mA | 150 vias | 1140 |
| Via1, drain and source | 60 mA | 150 vias | 1220 and 1281 |
| Contacts, drain and source | 60 mA | 200 contacts | 1604 and 1533 |

The strip current is 3 mA per strip at the peak, spread evenly along 25 um of channel, so a strip segment carries only what lies between it and the nearest bar or band. The gate current charges and discharges the gate and has no average, so the gate straps are sized for resistance instead. A resistor network of the fingers, straps and runners, fed at the gate pad, gives 1.3 ohm of effective gate resistance, of which 0.8 ohm is the poly itself (hand estimate, not simulated with the circuit).

## Wiring resistance

The extraction is capacitance only, so the simulated Ron leaves out the straps. We estimate them from the typical sheet and via resistances of the same specification (Metal1 110 mohm/sq, Metal2 to Metal5 88 mohm/sq, contact 17 ohm, vias 9 ohm), with the external wiring landing on the drain and vss bars.

| Part | mohm |
|---|---|
| Drain frame, both paths in parallel | 40 |
| Drain bands | 15 |
| Source stripes and vss bar | 35 |
| Via2 and Via3 | 50 |
| Contacts and Via1 | 40 |
| Total at 27 C | about 180 |

This is 9% of Ron at typical. The metals rise by about 27% at 105 C, so at slow_hot the straps add about 0.23 ohm to 3.39 ohm. A Metal3 frame alone, with two Via2 per source bar, came to about 0.33 ohm, which is why the frame is stacked.

## Extracted netlist

Magic's extraction (`signoff extract`) gives 40 transistors of 25 um and three capacitors.

| Capacitor | fF |
|---|---|
| drain to vss | 309 |
| gate to vss | 122 |
| drain to gate | 47 |

About 134 fF of the drain capacitance is the coupling between neighbouring strips inside the device, which any layout of these fingers has. The Metal3 crossings add about 75 fF, the source stripes over the drain bands about 60 fF, and the frame, bars and ring tie the last 40 fF. These figures come from extracting the layout with its later sections left out. The bank absorbs the added shunt capacitance, which shows as a lower calibrated code below.

## Results

On-resistance from the switch_ron bench (10 mA into the drain, gate at vdrv), each corner run once on the schematic (`signoff sim --schematic`) and once on the extracted netlist (`signoff run signoff/dialtune_switch.toml`):

| Corner | vdrv, temperature | Ron, schematic | Ron, extracted |
|---|---|---|---|
| typical | 2.0 V, 27 C | 2.053 ohm | 2.053 ohm |
| slow_hot | 1.8 V, 105 C | 3.394 ohm | 3.394 ohm |
| slow_cold | 1.8 V, -40 C | 1.953 ohm | 1.953 ohm |
| fast_cold | 2.2 V, -40 C | 1.328 ohm | 1.328 ohm |

The two agree because the extraction adds no resistance. The row limit is 3.6 ohm at every corner, the schematic's worst corner plus 6%, and below the 4.4 ohm that the output-power budget at slow_hot assumed.

The whole amplifier was run once at typical and 0.8 V with the extracted switch and the other blocks as schematics (`signoff sim signoff/dialtune.toml amp --corner typical --samples 0 --at vdd=0.8`), and once with every block as a schematic (the same with `--schematic`). No other corner or supply was run with the extracted switch.

| Figure | Schematic | Extracted switch |
|---|---|---|
| Output power | 7.75 dBm | 7.79 dBm |
| Drain efficiency | 43.0% | 46.0% |
| Total DC power | 38.6 mW | 38.5 mW |
| Second harmonic | -22.9 dBc | -23.4 dBc |
| Calibrated code | 17 | 15 |
| Drain voltage at turn-on over vdd | 0.131 | 0.026 |
| Conduction duty | 52.4% | 54.4% |
| Logic cycles to the calibrated code | 10 | 10 |
| CPU time of the run | 78 s | 113 s |

The amplifier still calibrates, in the same 10 logic cycles. The driver draws 0.54 mW more, close to the 0.62 mW that the 170 fF of gate wiring takes when switched at 2.0 V and 915 MHz, and the conduction duty rises by 2 points, which we attribute to the same load slowing the gate edges. The code drops by two steps, fewer than the seven bank steps of 45 fF that the 0.31 pF on the drain alone would suggest, so the longer conduction also moves the tuned point. The turn-on voltage lands closer to zero at code 15 and the drain efficiency is 3 points higher. We have not separated how much of that comes from the better zero-voltage switching and how much from the longer conduction.

The CPU time is the user time of `signoff sim` on one thread, both runs on the same machine. The amp bench instantiates the switch twice (the power switch and the threshold switch), so the extraction adds 78 transistors to the 114 of the schematic run, and the run takes 44% longer.
