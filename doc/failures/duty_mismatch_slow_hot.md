# Conduction duty moved with mismatch at slow_hot

With mismatch on every device, one sample in three at slow_hot ended its calibration far from the zero-voltage code, and output power at 0.7 V and drain efficiency missed the specification. The runs below are the amp bench at slow_hot (extracted switch, bank and detector, schematic buffer and driver), 12 fixed-seed samples at 0.7 V, with the 33/11 um buffer.

| Sample | Code | Output power at 0.7 V | Drain efficiency at 0.7 V | Drain at turn-on over vdd | Conduction duty |
|---|---|---|---|---|---|
| 2 | 0 | 3.68 dBm | 27.9% | 0.169 | 47.2% |
| 7 | 7 | 4.22 dBm | 33.0% | 0.029 | 46.4% |
| 8 | 0 | 1.48 dBm | 22.6% | 0.707 | 42.6% |
| 9 | 0 | 3.75 dBm | 28.1% | 0.154 | 47.3% |
| the other eight | 12 to 15 | 4.39 to 4.60 dBm | 38.0 to 39.4% | 0.05 to 0.16 | 48.4 to 53.2% |

Every failing sample has a short conduction duty, and no passing one does. The project's row `drain_efficiency_mismatch_slow_hot` reads 8 samples at 0.8 V, and `pout_mismatch_slow_hot` the same samples at 0.7 V.

## Cause

The driver bench with the same 12 samples at slow_hot gave a duty of 40.5 to 53.2% (sigma 3.75 points) against 49.4% without mismatch. At ss, 105 C and 1.8 V the 33/11 um buffer could not slew its output across the 110 um first stage within a half period. Its output ran as a triangle from 0.19 to 1.66 V, and every node behind it did the same, so each stage's switching instant depended on its threshold and on how far the last swing had gone. A skew from mismatch grew from stage to stage. In sample 8, mismatch on the buffer alone moved the duty by -2.5 points and on the first stage alone by +0.6 points, but on both together by -5.9 points and on the whole chain by -8.8 points (scratch copies of the driver run with the kit's `mm_ok=0` on the other instances).

A short conduction moves the class E optimum to more shunt capacitance, and at the search's first trial (code 16) the drain then rises through zero near turn-on, so the trials read a few millivolts. At slow_hot the drawn latch does not flip the SR latch for such inputs (doc/failures/detector_slow_decision.md). In sample 2 the decision stayed at the 1 that the first cycle after each code change left (the drain kicks up by about 140 mV there), while 4 times the held difference read -10 to -23 mV at code 8, and the search cleared every bit. A 30 ns code sweep of sample 8 gave at most 3.88 dBm at any code, so no detector could have met the output power row there.

## Fix

The buffer is now 63/23 um, with Cc raised to 30 um (1.35 pF) to keep 95% of the carrier's swing at its larger input. Its output swings from 0.01 to 1.86 V at slow_hot, and the first stage's from 0.04 to 1.78 V. The sizes were chosen in scratch copies of the driver run at the four corners and at slow_hot samples 2, 5 and 8.

| Buffer | Cc | Duty at slow_hot | Samples 2, 5 and 8 | typical | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| 33/11 um (before) | 26 um | 49.4% | 40.5 to 53.2% | 52.3% | 48.6% | 52.7% |
| 66/22 um | 26 um | 53.2% | 51.6 to 53.5% | | | |
| 99/33 um | 36 um | 55.1% | 53.9 to 55.3% | | | |
| 60/24 um | 30 um | 47.3% | 45.7 to 47.7% | 51.2% | 47.4% | 52.1% |
| 63/23 um (kept) | 30 um | 50.2% | 48.8 to 50.5% | 52.2% | 48.6% | 52.7% |

With the kept buffer the driver bench's 12 samples at slow_hot give 48.7 to 51.1% (sigma 0.85 points). In the amp bench at slow_hot (`signoff sim signoff/dialtune.toml amp`, every corner and sample) the 8 samples calibrate to codes 14 to 17, with 4.37 to 4.53 dBm at 0.7 V and 38.2 to 39.1% drain efficiency at 0.8 V. Samples 9 to 12 were not rerun there, but scratch copies of sample 9's run landed at code 15 with 4.45 dBm. The larger buffer adds 0.37 mW at typical (37.63 mW in all against 40 mW), and at the four corners the output power moves by at most 0.05 dB and the drain efficiency at 0.8 V by at most 0.4 points.

The latch's behaviour at slow_hot is unchanged. It still needs a drain step well above 20 mV to flip, which the pending polarity rows record.

## Model bench at fast_cold

With the larger buffer the model's amplifier deck (`benches/model_amp.sp`), whose rails are on in the operating point, no longer converged at fast_cold in `make model-records` (gmin and source stepping failed, and every node read NaN). The same deck with the 33/11 um buffer converged. A 1 Tohm shunt on every node (`rshunt=1e12`) lets it converge, and the model bench at typical and slow_hot prints the same figures with and without it.
