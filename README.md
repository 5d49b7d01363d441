# dialtune

dialtune is a class E power amplifier for the 915 MHz ISM band on IHP SG13G2 that tunes its own shunt capacitance each time it wakes. A zero-voltage detector samples the switch drain at turn-on, and a successive-approximation loop sets a 5-bit capacitor bank until the drain is near 0 V at that instant. It delivers at least 4 dBm into 50 ohm from a 0.7 to 0.9 V drain supply.

```
                vdrv                                   vdd
                 |                                      |
 rfin --[buffer]--[driver]--gate--[switch]            [Lch]
                     |               |                  |
                  strobe           drain----------------+--[Ls]--[Cs]--+-- rfout (50 ohm)
                     |               |                  |              |
                     +------>[detector]               [bank]         [Cp]
                             |        |                 ^              |
                         decision    clk                |             vss
                             |        |                 |
                             +--->[dialtune_cal]--code[4:0]
```

The buffer, driver, switch, bank and detector are xschem schematics in `xschem/`, and the switch, bank and detector are drawn by Magic scripts in `layout/`. The load network and the top level are SPICE in `spice/`, and the calibration logic is SystemVerilog in `rtl/`, run inside ngspice through d_cosim and Icarus Verilog.

## Ports

| Port | Direction | Supply | Function |
|---|---|---|---|
| rfin | in | vdrv | carrier, 0 to 1.2 V through 50 ohm, from before the supplies rise until after they fall |
| rfout | out | | 50 ohm load |
| vdd | supply | 0.7 to 0.9 V | drain supply through the choke |
| vdrv | supply | 1.8 to 2.2 V | buffer, driver, strobe and bank gates |
| vlog | supply | 1.08 to 1.32 V | detector and calibration logic |
| vss | supply | 0 V | |
| clk | out | vlog | carrier at vlog level for the logic |
| decision | out | vlog | 1 when the drain was above ground at the sample |
| code4 to code0 | in | vlog | bank code from the logic |

## Results

The switch, bank and detector are drawn and simulated from their capacitance-only extraction. The buffer and driver are schematics with junction areas and estimated wire loads, and the load network is lumped. The amp figures come from one `signoff sim signoff/dialtune.toml amp` run at the four corners (their own supply, with the efficiency at 0.8 V and the peak drain voltage at 0.9 V), the driver figures from the driver bench on the same circuit, and the detector figures from the detector benches on the extracted detector except where the table says schematic. The whole sign-off run in CI repeats every one of them, and `doc/datasheet.md` gives its figures as minimum, typical and maximum against each limit.

| Figure | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Output power, calibrated | at least 4 dBm | 7.42 dBm | 4.47 dBm | 5.28 dBm | 10.12 dBm |
| Second harmonic | at most -22 dBc at typical | -22.8 dBc | -23.2 dBc | -22.8 dBc | -20.6 dBc |
| Drain efficiency at 0.8 V | at least 35% | 45.8% | 38.6% | 43.5% | 45.7% |
| Total DC power | at most 40 mW at typical | 37.6 mW | 24.9 mW | 26.2 mW | 56.3 mW |
| Output power over all DC power (stretch) | at least 30% at typical | 14.7% | 11.3% | 12.9% | 18.3% |
| Peak drain voltage at 0.9 V | at most 3.6 V | 2.69 V | 2.54 V | 2.70 V | 3.26 V |
| Drain voltage at turn-on over vdd | at most 0.25 | 0.117 | 0.097 | 0.207 | 0.086 |
| Calibrated code | | 14 | 15 | 15 | 0 |
| Logic cycles to the calibrated code | at most 16 | 10 | 10 | 10 | 10 |
| Conduction duty (driver bench) | 45 to 55% (own row) | 52.2% | 50.2% | 48.5% | 52.7% |
| Final stage rise, 20 to 80% | at most 150 ps (own row) | 136 ps | 178 ps | 145 ps | 106 ps |
| Final stage fall, 80 to 20% | at most 150 ps (own row) | 83 ps | 117 ps | 86 ps | 65 ps |
| Detector offset sigma, 30 samples | at most 25 mV | 23.1 mV | 42.7 mV | no decision | 31.3 mV |
| Divider error at the drain, 0.8 V | within 18 mV (own row) | -2.8 mV | -76 mV | -56 mV | 59 mV |
| Held decision at +20 and -20 mV at the drain | correct (own row) | correct | no value | no value | correct |
| Model output power against the transistors at the model's code (model bench) | within 0.5 dB at typical and slow_hot | 0.05 dB | 0.20 dB | | 0.03 dB (record run) |
| Model's worst output power, 0.7 to 0.9 V and -40 to 105 C | at least 4 dBm (own row) | 5.89 dBm | 4.38 dBm | | 7.17 dBm (record run) |
| Model's calibrated code at the corner's own supply and temperature | | 18 | 21 | | 6 (record run) |

The second harmonic and the DC power are limits at typical only. The drain splits its loss as follows at typical and 0.8 V: 2.08 mW in the choke's series resistance, 2.62 mW in the series branch and 1.77 mW at the drain node (switch, bank and detector), against 5.56 mW into the load. With 8 mismatch samples at typical the drain at turn-on stays at 0.150 of vdd or less. With 8 samples at slow_hot the loop ends at codes 14 to 17, the output power at 0.7 V stays at 4.37 dBm or more and the drain efficiency at 0.8 V at 38.2% or more (rows pout_mismatch_slow_hot and drain_efficiency_mismatch_slow_hot). The amp bench at the four corners with all these samples took 29 minutes on 8 cores, where a slow_hot run took about 6 minutes with eight running at once. The whole of `.ci/run` took 26.0 minutes and 158 CPU minutes on 8 cores on a clean clone of 6066884 with an empty HOME, verdict SIGNOFF OPEN. On a clean clone of dfebc3a it took 22.9 minutes and 135 CPU minutes, with the same verdict, and on a clean clone of 8db3abd 73.5 minutes and 496 CPU minutes, with the same verdicts and no FAIL. The 16 amp runs of the slow_hot mismatch rows take about 90 of those CPU minutes. Most of the rest of the rise came from the machine: one amp run at typical took 298 s alone on it with the earlier buffer, against the 130 s recorded before, and 9 to 13 minutes under the load of the whole run. Before the model bench and its planted fault were added it took 13.4 minutes and 95 CPU minutes, most of it in the 120 offset runs on the extracted detector.

At fast_cold the loop ends at code 0. The detector samples about 70 ps after turn-on there, and the lowest codes sit on the switch's body diode, so the drain at turn-on is still -78 mV and the row is met. The sampling instant spreads over the corners more than the 0 to 10 ps window the plan asked for (`doc/design_review.rst`).

The model (doc/model.md) fits its switch, bank, driver and detector parameters from block simulations of the extracted cells at the corner in hand and solves the class E state equations over the period. Its figures in the table come from the model bench at typical and slow_hot, and at fast_cold from `make -j3 model-records`, which runs the same bench on a finer grid. Its calibrated code lies four to seven codes above the transistor loop's, which the model's notes discuss. The datasheet is `doc/datasheet.md`.

The calibration logic passes its self-checking bench (0 failures over 135 cases) and its reset test (no unknown output over 64 seeded releases), and routes with no violation and a worst setup and hold slack of +0.064 and +0.115 ns over the kit's slow and fast corners with a 5% derate (logic_bench, logic_reset and `make logic-flow`, doc/logic.md). Besides the code it gives a `sample` output, high for four carrier cycles in every tick (9 pulses to `done`, row logic_sample_pulses), that the redesigned detector with a second hold uses to clear, transfer and evaluate once per tick. That detector is not in the amplifier yet, because its extracted cell does not evaluate at the slow corners (doc/failures/detector_second_hold.md), so the detector in the amplifier today ignores `sample`.

The open rows are the detector offset sigma, the divider error, the detector's held decision at the slow corners (doc/failures/detector_slow_decision.md), the driver's rise and the calibration at slow transistors with fast passives (`doc/crossings.md`). They, and every part not built yet, are listed in `signoff/pending` with their reasons. The code sweeps at six corners are in `doc/code_sweep.md`, the crossings in `doc/crossings.md`, and the blocks in `doc/driver.md`, `doc/switch.md`, `doc/bank.md`, `doc/detector.md` and `doc/detector_layout.md`.

## Getting started

The tools come with the machine: xschem, ngspice 45 with d_cosim, Icarus Verilog, Magic, KLayout with its Python module (`$PYTHON_EXE`, for the layout pictures), OpenROAD, Yosys and the stock OpenROAD flow scripts under `$FLOW_HOME` (for the logic's flow), the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which only SIGNOFF PASS signs off. The Python measurement package `dialtune` and the model need numpy and scipy, and the tests need pytest; the Makefile installs them with pip.

Run the calibrated amplifier at typical and print its figures:

```
make amp
```

Run the tests:

```
make test
```

`make logic-bench`, `make logic-reset` and `make logic-flow` run the logic's self-checking bench, its reset test in Icarus and its OpenROAD flow (doc/logic.md). `make sweep CORNER=name` runs all 32 codes with the logic held and prints the drain voltage at turn-on against code (doc/code_sweep.md), and `make crossings` runs every block's shortest bench and the amp bench at the crossing corners (doc/crossings.md). `make pictures` draws the layout PNGs in `doc/`, and `make signoff` runs the whole sign-off. `make -j3 model-records` runs the model on a fine grid of supply and temperature at one corner of each process (doc/model.md), and `make datasheet` then writes the datasheet's curves and its table of characteristics from a whole sign-off run (`SIGNOFF_RUN`, by default `build/signoff/dialtune`); it installs matplotlib with pip.

## Sign-off

`signoff run signoff/dialtune.toml` judges every row of the specification's locked limits (`signoff/dialtune.limits.toml`, copied unchanged) and the project's own rows at the typical, slow_hot, slow_cold and fast_cold corners, with mismatch samples where a row asks for them. Only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN. The drawn cells have configurations of their own, `signoff/dialtune_switch.toml`, `signoff/dialtune_bank.toml` and `signoff/dialtune_detector.toml` (kind analog), which check zero DRC errors in the kit's KLayout deck, an LVS match and one row on the block alone at the locked corners. CI runs `.ci/run`, which builds the netlists, the layouts and the logic from source, runs the tests and every sign-off configuration, and prints `signoff/pending`.

## Files

| Folder | Content |
|---|---|
| xschem | leaf cells |
| spice | load network and top level |
| layout | one Magic script for each drawn cell, and the picture script |
| rtl | calibration logic and its d_cosim wrapper |
| flow | OpenROAD flow script, configuration and SDC of the calibration logic |
| benches | ngspice testbenches, the logic bridges, and the code-sweep and crossing configurations |
| dialtune | Python measurement package used by the benches, the model and its bench, and the datasheet script |
| tests | pytest tests of the package, the logic's SystemVerilog benches (`tests/logic`) and the planted faults (`tests/faults`) |
| signoff | sign-off configuration, locked limits and open items |
| doc | design notes, design review and failure notes |
