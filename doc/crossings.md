# Crossings

The crossings are corners that the locked set does not hold: fast and hot at low supply, each process against the opposite passives, and the two split-supply cases. They are defined in `benches/crossings.toml` and run outside CI by `make crossings`, which runs each block's shortest bench and the amp bench once at every crossing (`signoff sim benches/crossings.toml ... --corner NAME`). Slow and cold is a locked corner already.

| Crossing | Process | Temp | vdd | vdrv | vlog | Resistors, capacitors |
|---|---|---|---|---|---|---|
| fast_hot_low | ff | 105 C | 0.7 V | 1.8 V | 1.08 V | bcs |
| slow_bcs | ss | 105 C | 0.7 V | 1.8 V | 1.08 V | bcs |
| fast_wcs | ff | -40 C | 0.9 V | 2.2 V | 1.32 V | wcs |
| split_slow_cold | ss | -40 C | 0.7 V | 2.2 V | 1.08 V | wcs |
| split_fast_hot | ff | 105 C | 0.9 V | 1.8 V | 1.32 V | bcs |

The runs below used the drawn switch, bank and detector (capacitance-only extraction) with the 63/23 um buffer and the driver as schematics. All five took 124 CPU minutes together and 35 minutes on 8 cores (`make crossings`, four runs at once, one ngspice thread a run, with model runs beside it for the first half).

## Amplifier

Amp bench at the crossing's own drain supply, with the drain efficiency at 0.8 V.

| Crossing | Pout | Drain efficiency at 0.8 V | Turn-on voltage over vdd | Code | Total DC power | H2 | Conduction duty |
|---|---|---|---|---|---|---|---|
| fast_hot_low | 6.57 dBm | 39.2% | 0.017 | 0 | 32.4 mW | -20.6 dBc | 54.5% |
| slow_bcs | 5.21 dBm | 34.4% | 0.337 | 0 | 26.9 mW | -19.5 dBc | 51.8% |
| fast_wcs | 7.67 dBm | 47.9% | 0.077 | 16 | 46.4 mW | -23.0 dBc | 52.3% |
| split_slow_cold | 5.42 dBm | 46.7% | 0.110 | 15 | 37.5 mW | -22.9 dBc | 51.5% |
| split_fast_hot | 8.63 dBm | 39.2% | 0.034 | 0 | 39.8 mW | -20.4 dBc | 54.8% |

The locked limits on H2 and DC power apply at typical only, so their figures here are for information. The calibration takes 10 logic cycles at every crossing.

## Blocks

| Crossing | Buffer phase margin | Buffer settling | Driver duty | Rise / fall | Switch Ron | Bank step 15 to 16 | Held decision at +-20 mV | Decision setup / hold | Sampling delay, vlog shift |
|---|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 70.5 deg | 12.0 ns | 53.8% | 163 / 103 ps | 2.81 ohm | 47.9 fF | 1 / 0 | 681 / 302 ps | -39.6 ps, -2.4 ps |
| slow_bcs | 73.1 deg | 10.9 ns | 50.8% | 183 / 117 ps | 3.39 ohm | 46.1 fF | 0 / 0 | no value | -75.6 ps, -17.6 ps |
| fast_wcs | 61.0 deg | 36.1 ns | 52.9% | 105 / 66 ps | 1.33 ohm | 62.1 fF | 1 / 0 | 799 / 199 ps | -19.4 ps, -1.4 ps |
| split_slow_cold | 64.5 deg | 35.0 ns | 52.2% | 122 / 72 ps | 1.53 ohm | 60.9 fF | 0 / 0 | no value | -72.0 ps, -42.1 ps |
| split_fast_hot | 70.5 deg | 12.0 ns | 53.8% | 161 / 104 ps | 2.81 ohm | 47.9 fF | 1 / 0 | -4,683 / 420 ps | -37.3 ps, -2.4 ps |

The bank's level shifters switch at both split crossings (the step is measured through them). The detector's rows at the crossings are those of the drawn cell, which the earlier crossing runs did not have.

## Failures

- **slow_bcs does not calibrate.** With slow transistors and fast passives the drain at turn-on stayed above zero at every code in the code sweep with the 33/11 um buffer (318 s of CPU, doc/code_sweep.md), so the loop rails to code 0. With the 63/23 um buffer the conduction duty there is 51.8% instead of 47.8%, and the output power rose from 3.62 to 5.21 dBm, but the drain at turn-on is still 0.34 of vdd at code 0 and the drain efficiency at 0.8 V is 34.4%, so the turn-on and efficiency rows are missed. The code sweep was not rerun with the new buffer. In earlier scratch runs of the driver bench the series capacitor at bcs left the series branch too capacitive for a crossing (a larger Cs brings it back, with a U-shaped curve). It is not mended and stands in `signoff/pending` as `crossing_slow_bcs`.
- **The drawn detector takes no decision at slow_bcs and split_slow_cold**, as at slow_hot and slow_cold (doc/failures/detector_slow_decision.md): both held levels read 0. At split_fast_hot the held levels are right, but the first fall of `decision` that the bench finds after the strobe fall following the step lies 6.0 ns later, so the setup figure reads -4,683 ps. Neither waveform was examined. Both stand in `signoff/pending` as `crossing_detector_decisions`.
- **The loop rails to code 0 at the fast and hot crossings.** At fast_hot_low and split_fast_hot the zero crossing of the code sweep lies at codes 3 to 5, and the detector samples late there, so the loop goes to code 0. The drain at turn-on is within 3.5% of vdd there, so the rows are met. This is part of the open `sample_timing` item.
- The driver's rise misses the project's 150 ps at fast_hot_low, slow_bcs and split_fast_hot (161 to 183 ps), as at slow_hot (open, `dialtune:spec:driver_rise`).
