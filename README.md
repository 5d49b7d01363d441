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

Every figure below is from the schematic netlists (with junction areas and estimated wire loads), taken by `signoff sim` on the bench named. Nothing is drawn or extracted yet.

| Figure | Limit | Typical | slow_hot | Bench |
|---|---|---|---|---|
| Output power, calibrated | at least 4 dBm | 7.89 dBm | 4.94 dBm | amp |
| Second harmonic | at most -22 dBc | -22.1 dBc | | amp |
| Drain efficiency | at least 35% at 0.8 V | 41.4% | 30.0% at 0.7 V | amp |
| Output power over all DC power (stretch) | at least 30% | 15.6% | | amp |
| Total DC power | at most 40 mW | 39.3 mW | 26.4 mW | amp |
| Peak drain voltage | at most 3.6 V at 0.9 V | 2.64 V at 0.8 V | 2.29 V | amp |
| Drain voltage at turn-on over vdd | at most 0.25 | 0.14 (-113 mV) | 0.43 (-302 mV) | amp |
| Calibrated code | | 13 | 7 | amp |
| Logic cycles to the calibrated code | at most 16 | 10 | 10 | amp |
| Strobe lead over the gate | | -62 ps | -76 ps | amp |
| Conduction duty | 45 to 55% (own row) | 52.3% | 51.0% | amp |
| Final stage rise, 20 to 80% | at most 150 ps (own row) | 109 ps | 160 ps | driver |
| Buffer phase margin | at least 45 deg | 77 deg | 83 deg | buffer_loop |
| Buffer settling after the vdrv ramp | at most 50 ns | 15 ns | 16 ns | buffer_startup |
| Detector offset, one run without mismatch | | 2.3 mV | | detector_offset |
| Detector sampling shift, vlog 1.08 to 1.32 V | within 5 ps (own row) | 2.4 ps | | detector_timing |

The amp bench figures at typical come from one run at 0.8 V after the 1 mm switch and the loaded Q of 4 went in. The buffer figures were taken before the buffer inverter grew to 33/11 um. One amp run at typical takes about 2.3 minutes of CPU time (limit 4 minutes). The turn-on instant is the switch gate crossing the switch's own threshold at that corner. The bench finds the threshold from a second switch at 0.1 V drain, whose gate ramps from 0 to 1.5 V over the same transient, as the gate voltage at a drain current of 100 nA times W/L.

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
