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

Every figure below is from the schematic netlists (with junction areas and estimated wire loads), taken by the whole sign-off run (`signoff run signoff/dialtune.toml`) at commit 038213c. The amp bench figures are at each corner's own supply. Nothing is drawn or extracted yet.

| Figure | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Output power, calibrated | at least 4 dBm | 7.82 dBm | 4.83 dBm | 5.56 dBm | 10.32 dBm |
| Second harmonic | at most -22 dBc at typical | -22.5 dBc | -21.8 dBc | -22.7 dBc | -22.7 dBc |
| Drain efficiency | at least 35% at 0.8 V | 42.1% | 31.8% at 0.8 V | 40.3% at 0.8 V | 47.7% at 0.8 V |
| Total DC power | at most 40 mW at typical | 39.0 mW | 25.7 mW | 26.5 mW | 56.0 mW |
| Output power over all DC power (stretch) | at least 30% at typical | 15.5% | 11.8% | 13.6% | 19.2% |
| Peak drain voltage at 0.9 V | at most 3.6 V | 2.91 V | 2.74 V | 2.80 V | 2.97 V |
| Drain voltage at turn-on over vdd | at most 0.25 | 0.013 | 0.252 | 0.075 | 0.010 |
| Calibrated code | | 15 | 11 | 16 | 15 |
| Logic cycles to the calibrated code | at most 16 | 10 | 10 | 10 | 10 |
| Strobe lead over the gate | | -69 ps | -88 ps | -53 ps | -55 ps |
| Conduction duty (amp bench) | 45 to 55% (own row, driver bench) | 52.4% | 51.4% | 49.8% | 51.8% |
| Final stage rise, 20 to 80% | at most 150 ps (own row) | 108 ps | 160 ps | 119 ps | 73 ps |
| Buffer phase margin | at least 45 deg | 70 deg | 74 deg | 55 deg | 69 deg |
| Buffer settling after the vdrv ramp | at most 50 ns | 14 ns | 14 ns | 19 ns | 12 ns |
| Detector sampling shift, vlog 1.08 to 1.32 V | within 5 ps (own row) | 1.4 ps | 20.2 ps | 2.5 ps | 1.0 ps |
| Decision settled before its clk edge | at least 200 ps (own row) | 788 ps | 690 ps | 717 ps | 895 ps |

The second harmonic and the DC power are limits at typical only, and the efficiency row is judged at 0.8 V at every corner. With 8 mismatch samples at typical the drain at turn-on stays within 0.11 of vdd. The detector offset sigma over 30 samples is not reported yet, because some samples fell outside the bench's search range. One amp run at typical took 148 s of CPU time (ngspice user time, one thread), against a limit of 4 minutes.

The turn-on instant is the switch gate crossing the switch's own threshold at that corner. The amp bench finds the threshold from a second switch at 0.1 V drain, whose gate ramps from 0 to 1.5 V over the same transient, as the gate voltage at a drain current of 100 nA times W/L (W 1000 um, L 0.45 um). The strobe lead is the gate's threshold crossing less the strobe's falling crossing of the same level, so a negative lead means the strobe crosses after the gate. The detector's track-and-hold samples about 50 ps ahead of the strobe's crossing at typical (detector_timing bench), so the effective sample falls close to turn-on.

What is not met yet, and every part not built yet, is listed in `signoff/pending` with its reason.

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
