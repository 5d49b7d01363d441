# dialtune

dialtune is a class E power amplifier for the 915 MHz ISM band on IHP SG13G2 that tunes its own shunt capacitance each time it wakes. A zero-voltage detector samples the switch drain just before turn-on, and a successive-approximation loop sets a 5-bit capacitor bank until the drain is near 0 V at that instant. It delivers at least 4 dBm into 50 ohm from a 0.7 to 0.9 V drain supply.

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

The buffer, driver, switch, bank and detector are xschem schematics in `xschem/`. The load network and the top level are SPICE in `spice/`, and the calibration logic is SystemVerilog in `rtl/`, run inside ngspice through d_cosim and Icarus Verilog.

## Ports

| Port | Direction | Supply | Function |
|---|---|---|---|
| rfin | in | vdrv | carrier, 0 to 1.2 V through 50 ohm |
| rfout | out | | 50 ohm load |
| vdd | supply | 0.7 to 0.9 V | drain supply through the choke |
| vdrv | supply | 1.8 to 2.2 V | buffer, driver, strobe and bank gates |
| vlog | supply | 1.08 to 1.32 V | detector and calibration logic |
| vss | supply | 0 V | |
| clk | out | vlog | carrier at vlog level for the logic |
| decision | out | vlog | 1 when the drain was above ground at the sample |
| code4 to code0 | in | vlog | bank code from the logic |

## Results

Every figure below is from the schematic netlists (with junction areas and estimated wire loads), taken by the whole sign-off run (`signoff run signoff/dialtune.toml`, run by `.ci/run` on a clean clone) at commit 468a918. The amp bench figures are at each corner's own supply. Nothing is drawn or extracted yet.

| Figure | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Output power, calibrated | at least 4 dBm | 7.75 dBm | 4.64 dBm | 5.41 dBm | 10.35 dBm |
| Second harmonic | at most -22 dBc at typical | -22.9 dBc | -23.1 dBc | -23.4 dBc | -22.5 dBc |
| Drain efficiency at 0.8 V | at least 35% | 43.0% | 33.9% | 41.1% | 47.4% |
| Total DC power | at most 40 mW at typical | 38.6 mW | 24.8 mW | 26.1 mW | 56.4 mW |
| Output power over all DC power (stretch) | at least 30% at typical | 15.4% | 11.7% | 13.3% | 19.2% |
| Peak drain voltage at 0.9 V | at most 3.6 V | 2.83 V | 2.55 V | 2.73 V | 3.01 V |
| Drain voltage at turn-on over vdd | at most 0.25 | 0.131 | 0.049 | 0.132 | 0.043 |
| Calibrated code | | 17 | 16 | 19 | 14 |
| Logic cycles to the calibrated code | at most 16 | 10 | 10 | 10 | 10 |
| Strobe lead over the gate | | -76 ps | -99 ps | -61 ps | -61 ps |
| Conduction duty (amp bench) | | 52.4% | 51.6% | 49.9% | 51.8% |
| Conduction duty (driver bench) | 45 to 55% (own row) | 52.4% | 51.6% | 49.9% | 51.8% |
| Final stage rise, 20 to 80% | at most 150 ps (own row) | 108 ps | 160 ps | 119 ps | 73 ps |
| Buffer phase margin | at least 45 deg | 70 deg | 74 deg | 55 deg | 69 deg |
| Buffer settling after the vdrv ramp | at most 50 ns | 14 ns | 14 ns | 19 ns | 12 ns |
| Detector offset sigma, 30 samples | at most 25 mV | 29.0 mV | 23.9 mV | 15.4 mV | 40.8 mV |
| Detector sampling shift, vlog 1.08 to 1.32 V | within 5 ps (own row) | -0.1 ps | -0.3 ps | 0.4 ps | 0.8 ps |
| Decision settled before its clk edge | at least 200 ps (own row) | 757 ps | 640 ps | 663 ps | 869 ps |

The second harmonic and the DC power are limits at typical only, and the efficiency row is judged at 0.8 V at every corner. The other amp figures at 0.8 V and 0.9 V are in the run's `spec/values.csv`. With 8 mismatch samples at typical the drain at turn-on stays within 0.19 of vdd. One amp run at typical took 147 s of CPU time (ngspice user time, one thread), against a limit of 4 minutes, and the whole of `.ci/run` took 13 minutes on 8 cores (94 CPU minutes).

The turn-on instant is the switch gate crossing the switch's own threshold at that corner. The amp bench finds the threshold from a second switch at 0.1 V drain, whose gate ramps from 0 to 1.5 V over the same transient, as the gate voltage at a drain current of 100 nA times W/L (W 1000 um, L 0.45 um). The strobe lead is the gate's threshold crossing less the strobe's falling crossing of the same level, so a negative lead means the strobe crosses after the gate. The detector's track-and-hold samples 32 ps ahead of the strobe's crossing at typical and 59 ps at slow_hot (detector_timing bench), so the effective sample falls close to turn-on.

The open rows are the drain efficiency at slow_hot, the detector offset sigma and the driver's rise at slow_hot. They, and every part not built yet, are listed in `signoff/pending` with their reasons.

## Getting started

The tools come with the machine: xschem, ngspice 45 with d_cosim, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The Python measurement package `dialtune` needs numpy and scipy, and the tests need pytest; the Makefile installs them with pip.

Run the calibrated amplifier at typical and print its figures:

```
make amp
```

Run the tests:

```
make test
```

`make sweep` runs all 32 codes with the logic held at typical and prints the drain voltage at turn-on against code (doc/code_sweep.md). `make signoff` runs the whole sign-off.

## Sign-off

`signoff run signoff/dialtune.toml` judges every row of the specification's locked limits (`signoff/dialtune.limits.toml`, copied unchanged) and the project's own rows at the typical, slow_hot, slow_cold and fast_cold corners, with mismatch samples where a row asks for them. Only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN. CI runs `.ci/run`, which builds the netlists and the logic from source, runs the tests and the sign-off, and prints `signoff/pending`.

## Files

| Folder | Content |
|---|---|
| xschem | leaf cells |
| spice | load network and top level |
| rtl | calibration logic and its d_cosim wrapper |
| benches | ngspice testbenches, the logic bridges and the code-sweep configuration |
| dialtune | Python measurement package used by the benches |
| tests | pytest tests of the package |
| signoff | sign-off configuration, locked limits and open items |
| doc | design notes, design review and failure notes |
