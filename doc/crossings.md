# Crossings

The crossings are corners that the locked set does not hold: fast and hot at low supply, each process against the opposite passives, and the two split-supply cases. They are defined in `benches/crossings.toml` and run outside CI by `make crossings`, which runs each block's shortest bench and the amp bench once at every crossing (`signoff sim benches/crossings.toml ... --corner NAME`). Slow and cold is a locked corner already.

| Crossing | Process | Temp | vdd | vdrv | vlog | Resistors, capacitors |
|---|---|---|---|---|---|---|
| fast_hot_low | ff | 105 C | 0.7 V | 1.8 V | 1.08 V | bcs |
| slow_bcs | ss | 105 C | 0.7 V | 1.8 V | 1.08 V | bcs |
| fast_wcs | ff | -40 C | 0.9 V | 2.2 V | 1.32 V | wcs |
| split_slow_cold | ss | -40 C | 0.7 V | 2.2 V | 1.08 V | wcs |
| split_fast_hot | ff | 105 C | 0.9 V | 1.8 V | 1.32 V | bcs |

The runs below used the drawn switch and bank (capacitance-only extraction) with the buffer, driver and detector as schematics. All five took 2,380 s of CPU time together (user time of `make crossings`, one ngspice thread a run).

## Amplifier

Amp bench at the crossing's own drain supply.

| Crossing | Pout | Drain efficiency at 0.8 V | Turn-on voltage over vdd | Code | Total DC power | H2 | Conduction duty |
|---|---|---|---|---|---|---|---|
| fast_hot_low | 6.65 dBm | 39.5% | 0.021 | 0 | 32.2 mW | -20.6 dBc | 55.1% |
| slow_bcs | 3.62 dBm | 29.7% | 0.704 | 0 | 23.3 mW | -17.2 dBc | 47.8% |
| fast_wcs | 7.67 dBm | met | 0.085 | 16 | 46.3 mW | -23.0 dBc | 52.3% |
| split_slow_cold | 5.42 dBm | met | 0.103 | 15 | 37.2 mW | -22.9 dBc | 51.8% |
| split_fast_hot | 8.73 dBm | met | 0.004 | 0 | 39.7 mW | -20.5 dBc | 55.3% |

The locked limits on H2 and DC power apply at typical only, so their figures here are for information. The calibration takes 10 logic cycles at every crossing.

## Blocks

| Crossing | Buffer phase margin | Buffer settling | Driver duty | Rise / fall | Switch Ron | Bank step 15 to 16 | Held decision at +-20 mV | Decision setup / hold | Sampling delay, vlog shift |
|---|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 71.7 deg | 7.7 ns | 54.4% | 163 / 103 ps | 2.81 ohm | 47.9 fF | 1 / 0 | 754 / 275 ps | -32.6 ps, -0.3 ps |
| slow_bcs | 74.0 deg | 6.6 ns | 46.4% | 199 / 126 ps | 3.39 ohm | 46.1 fF | 1 / 0 | 646 / 348 ps | -59.4 ps, -1.6 ps |
| fast_wcs | 67.8 deg | 25.1 ns | 52.4% | 104 / 65 ps | 1.33 ohm | 62.1 fF | 1 / 0 | 865 / 180 ps | -20.6 ps, -0.3 ps |
| split_slow_cold | 66.2 deg | 21.9 ns | 51.8% | 122 / 72 ps | 1.53 ohm | 60.9 fF | 1 / 0 | 730 / 251 ps | -32.5 ps, -1.1 ps |
| split_fast_hot | 71.7 deg | 7.7 ns | 54.4% | 161 / 104 ps | 2.81 ohm | 47.9 fF | 1 / 0 | 796 / 252 ps | -31.4 ps, -1.4 ps |

The bank's level shifters switch at both split crossings (the step is measured through them), and the detector's polarity, timing and vlog shift hold at both.

## Failures

- **slow_bcs does not calibrate.** With slow transistors and fast passives the drain at turn-on stays above zero at every code (code sweep, 318 s of CPU, doc/code_sweep.md), so the loop rails to code 0 with the drain at 0.49 V at turn-on, and output power (3.62 dBm), drain efficiency (29.7%) and the turn-on voltage miss their rows. Two effects add up in scratch runs of the driver bench: the series capacitor at bcs leaves the series branch too capacitive for a crossing (a larger Cs brings it back, with a U-shaped curve), and the buffer's rhigh at bcs moves the conduction duty from 49% to 45%. It is not mended and stands in `signoff/pending` as `crossing_slow_bcs`.
- **The loop rails to code 0 at the fast and hot crossings.** At fast_hot_low and split_fast_hot the zero crossing of the code sweep lies at codes 3 to 5, and the detector samples late there, so the loop goes to code 0. The drain at turn-on is within 2% of vdd there, so the rows are met. This is part of the open `sample_timing` item.
- The driver's rise misses the project's 150 ps at fast_hot_low, slow_bcs and split_fast_hot, as at slow_hot (open, `dialtune:spec:driver_rise`).
