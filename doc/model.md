# Model

`dialtune/model.py` is a time-domain model of the class E stage and its calibration loop. It solves the network's state equations over one carrier period, finds the periodic steady state by Newton shooting, and runs the same successive-approximation search as `dialtune_cal` on its own drain voltage at turn-on. Its parameters are fitted from block simulations of the extracted switch, bank and detector (and the schematic driver) at the corner in hand, so the model follows the drawn cells rather than a set of hand-entered numbers.

## Equations

The states are the choke current, the drain voltage, the bank's capacitor voltage, the series-branch current, the series capacitor's voltage and the voltage on the output shunt capacitor Cp.

| State | Equation |
|---|---|
| choke current i_ch | L_ch di_ch/dt = vdd - R_ch i_ch - v_d |
| drain v_d | (Coss(v_d) + C_sh) dv_d/dt = i_ch - i_s - i_sw(v_g, v_d) - i_bank - G_sh v_d + Cgd(v_d) dv_g/dt |
| bank v_b | C_bank dv_b/dt = i_bank = (v_d - v_b) / R_bank |
| series current i_s | L_s di_s/dt = v_d - R_s i_s - v_cs - v_out |
| series capacitor v_cs | C_s dv_cs/dt = i_s |
| output v_p | C_p dv_p/dt = i_s - v_out / 50 ohm |

- The switch is a square-law channel with mobility degradation, i_sw = k (v_ov - v_d/2) v_d / (1 + theta v_ov) below saturation, symmetric in drain and source. While the gate is high it acts as the on-resistance (1 + theta v_ov) / (k v_ov), and while the gate is low it carries no current.
- Coss(v) and Cgd(v) are junction curves, C = Cj / (1 + v/phi)^m + C0, fitted from 0 to 3.6 V and held at the 0 V value below ground, where the ramp's current at 105 C is the body diode's and no capacitance. Cgd couples the gate's slope into the drain.
- The gate is a trapezoid from 0 to vdrv with the driver's 20 to 80% rise and fall, stretched to full ramps, and with the driver's duty at half swing.
- The bank at a code is its code-0 admittance plus the admittance that each set bit adds, all at 915 MHz, turned into a series R and C. Each admittance is taken at drain biases of 0.7, 0.8 and 0.9 V and interpolated at vdd.
- C_sh and G_sh are the detector's tracking admittance and the top level's drain capacitor.
- The inductors and resistors are read from `spice/dialtune_load.spice` exactly as netlisted (Q of 15 at 915 MHz). The series capacitor and Cp are the kit's MIM capacitors, taken with their own loss from an AC run.

A period is integrated piece by piece between the corners of the gate trapezoid (LSODA, rtol 1e-8), because the integrator can otherwise step over a short edge. Newton's method on x = P(x) finds the steady state, and the sensitivity of one code is kept for the next while it still cuts the residual tenfold. Output power is the fundamental of the load voltage, drain efficiency is that power over vdd times the mean choke current, and the turn-on voltage is the drain voltage when the gate's rising edge crosses the switch's constant-current threshold (100 nA per square, as in the amp bench).

The calibration takes the drain voltage at turn-on, adds a Gaussian draw of the detector's noise (seed 1), compares it with the detector's trip level and runs the 5-bit search from the MSB.

## Parameters

The `model` bench (`dialtune/model_bench.py`) composes each deck below with `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and a `.temp` line, and runs it once at each temperature of its grid.

| Deck | Gives |
|---|---|
| `benches/model_switch.sp` | gate sweep at 0.1 V drain for k, threshold and theta; drain ramp at 0.1 V/ns with the gate at ground for Coss(v) and Cgd(v) |
| `benches/model_driver.sp` | buffer, driver, switch, bank and load at code 16; the gate's rise, fall and duty |
| `benches/model_shunt.sp` | AC admittance at 915 MHz of the bank at code 0 and each single bit, the detector, the drain capacitor, Cs and Cp, at 0.7, 0.8 and 0.9 V |
| `benches/detector_offset.sp` | the detector's trip level, referred to the drain, without mismatch |
| `benches/model_noise.sp` | the detector's noise from `.noise` |

ngspice's devices are silent in transient and it has no periodic noise analysis, so the detector's noise is an estimate. `model_noise.sp` runs `.noise` twice on a copy of the detector whose hold, latch and leg nodes are brought out: once in the track phase (strobe high, drain at 0 V), for the noise between the hold nodes, and once at the start of integration (strobe low, hold switches open, reset devices on), for the noise between the latch legs. Each is referred to the drain through the gain of its own run and the divider's 1/4, and the two are added in power. The fits raise an error when they do not converge or leave more than 1% (capacitance) or 3% (channel) rms error, and a missing or unreadable block result stops the bench.

## Comparison with the transistors

The bench then simulates the amplifier with the extracted core at the model's code, the logic removed and the code held through 1 kohm (`benches/model_amp.sp`), and prints `pout_error_db`, the magnitude of the difference in output power. The figures below are from `make -j3 model-records` (`signoff sim signoff/dialtune.toml model` with `MODEL_RECORDS` set, extracted switch, bank and detector, schematic buffer and driver). The point at each corner's own supply and temperature is the one that the sign-off run computes, and fast_cold is not a corner of the model's rows.

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| Code found by the model | 18 | 21 | 6 |
| Output power, model | 7.31 dBm | 4.38 dBm | 9.91 dBm |
| Output power, transistors at that code | 7.26 dBm | 4.19 dBm | 9.93 dBm |
| pout_error_db (specification: at most 0.5 dB at typical and slow_hot) | 0.05 dB | 0.20 dB | 0.03 dB |
| Drain efficiency, model and transistors | 46.8%, 47.1% | 41.6%, 41.2% | 47.5%, 47.8% |
| Peak drain voltage, model and transistors | 2.29 V, 2.30 V | 1.86 V, 1.85 V | 2.90 V, 2.97 V |
| Drain at turn-on, model and transistors | 5.0 mV, 29.9 mV | 41.9 mV, 83.9 mV | -24.0 mV, -86.4 mV |
| Worst output power over 0.7 to 0.9 V and -40 to 105 C | 5.89 dBm (0.7 V, 105 C) | 4.38 dBm (0.7 V, 105 C) | 7.17 dBm (0.7 V, 105 C) |
| Ron at vdrv | 2.03 ohm | 3.34 ohm | 1.31 ohm |
| Coss at 0 V and at 2 vdd | 0.77, 0.68 pF | 0.78, 0.69 pF | 0.76, 0.66 pF |
| Bank at code 0 and code 31 | 0.67, 2.09 pF | 0.71, 2.29 pF | 0.65, 1.89 pF |
| Gate rise and fall, 20 to 80% | 135, 83 ps | 177, 117 ps | 106, 65 ps |
| Detector trip and noise at the drain | 34.2 mV, 4.5 mV rms | 61.5 mV, 4.4 mV rms | -16.6 mV, 5.6 mV rms |

The sign-off grid (three temperatures) took 288 s of ngspice CPU time at typical and 20 s in the model, with the slow_hot run beside it. The record grid (eight temperatures) took 881 s and 182 s, with the other two record runs and the crossings running at the same time.

The model's drain at turn-on is 25 to 42 mV below the transistors' at the same code at typical and slow_hot. At fast_cold the drain is below ground at turn-on, where the transistors' body diode conducts and the model, which holds Coss at its 0 V value below ground and has no diode, does not follow them.

The model's code is not the code that the transistor loop reaches. The amp bench's loop ends at code 14 at typical and 15 at slow_hot (sign-off run), four and six codes below the model's, and at code 0 at fast_cold, six codes below the model's. A version of the driver deck that carried the detector placed the effective sample 21, 30 and 60 ps after turn-on at typical, slow_hot and fast_cold (doc/failures/model_driver_detector.md). Deciding on the model's drain at that instant moved its code up, to 20 at typical, not down, because the switch has already pulled the drain down, so the sampling instant does not explain the gap, and the search keeps to the drain at turn-on. The model's calibrated code and its records against temperature therefore show how the code moves, not the code itself. Output power at a given code agrees within 0.20 dB.

The project row `model_worst_pout` holds the worst output power over the grid to at least 4 dBm at typical and slow_hot. It guards against a switch or bank that has lost part of its devices. The planted fault `tests/faults/switch_half_fingers.patch` leaves the Via2 rows off half of the switch's drain strips. With it, `signoff sim signoff/dialtune.toml model` on a patched copy gives Ron 6.69 ohm and a worst output power of 3.34 dBm at slow_hot, so the row fails there, while typical keeps 4.93 dBm.

## Records

`make -j3 model-records` runs the bench with `MODEL_RECORDS` set, on supplies from 0.7 to 0.9 V in 25 mV steps and temperatures of -40, -20, 0, 27, 45, 65, 85 and 105 C, at typical, slow_hot and fast_cold (one run a process). Each run writes `model_grid.csv` in its folder, and `make datasheet` turns them into the datasheet's curves.

## Tests

`tests/test_model.py` checks the model against known answers: Sokal's nominal class E (ideal switch, loaded Q 200) gives 0.5775 Vdd^2/R against 0.5768 and a peak of 3.570 Vdd against 3.562, a lossless network gives 99.94% efficiency, the fits recover synthetic C-V and channel curves, the search reaches every code, and missing, repeated or garbled block results fail.
