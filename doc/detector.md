# Zero-voltage detector

The detector decides once per carrier cycle whether the switch drain is above or below ground just before the switch turns on. The drain is divided by 4 in a compensated rhigh and cap_cmim divider, and a replica divider from vss gives the reference input the same source impedance. Both divided nodes are tracked onto matched hold capacitors through sg13_hv NMOS switches whose gates are the strobe itself. The strobe is high while the power switch is off, so the hold switches open on its falling edge and the sampling instant is set in the vdrv domain.

A PMOS-input StrongARM on vlog compares the two held voltages. Its tail is an sg13_hv PMOS driven by the strobe, and its four reset NMOS (outputs and legs) are sg13_hv devices driven by a latch clock made from the strobe by two sg13_hv inverters on vdrv. The latch therefore resets while the strobe is high and starts to evaluate about 190 ps after the strobe's falling crossing of 0.7 V, when the hold switches have opened. Both StrongARM outputs reset low, so a NOR SR latch holds the last decision through the reset phase. The decision is 1 when the drain was above ground at the sample.

`clk` is the strobe brought to vlog with the same polarity, through an sg13_hv inverter on vlog and an lv inverter. It rises about half a carrier period after the latch has evaluated, and the logic's synchroniser samples `decision` on that edge.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| drain | in | -0.7 to 3.6 V | switch drain, loaded by about 0.1 pF of divider |
| strobe | in | vdrv | replica of the final driver stage, high while the switch is off |
| clk | out | vlog | strobe at vlog level, same polarity |
| decision | out | vlog | 1 when the drain was above ground at the sample |
| vdrv | supply | 1.8 to 2.2 V | latch clock inverters |
| vlog | supply | 1.08 to 1.32 V | StrongARM, SR latch, clk path |
| vss | supply | 0 V | |

## Sizes

| Devices | Size | Reason |
|---|---|---|
| R1 to R8 (rhigh) | 1 x 8 um units, about 11.5 kohm each | three over one gives 1:4 from identical units, 46 kohm keeps the drain's DC load small |
| C1, C5 (cap_cmim) | 8 x 8 um, 97 fF | top leg, sets the drain load near 0.1 pF |
| C2 to C4, C6 to C8 | two 8 x 8 um units and a 2.9 x 2.9 um trim | bottom leg, trimmed with the hold capacitor connected so the ratio is 0.25 at 915 MHz |
| M1, M2 (hv NMOS) | 4 / 0.45 um | about 550 ohm at a 2 V gate, 25 ps with the hold capacitor |
| C9, C10 | 5.6 x 5.6 um, 48 fF | hold capacitors, about twice the latch input |
| M3, M4 | 6 / 1 um hv | first latch clock stage, skewed up because hv PMOS is weak |
| M5, M6 | 8 / 4 um hv | second stage, drives the reset gates only |
| M7 (hv PMOS tail) | 32 / 0.45 um | hv PMOS gives about 11 uA/um at 1.2 V and less than half that at ss and -40 C |
| M8, M9 (lv PMOS input) | 12 / 0.18 um | 2.16 um2 gives 2.1 mV pair sigma at the latch, short L for speed at equal area |
| M10, M11 / M12, M13 | 4 / 0.13 um lv PMOS, 3 / 0.13 um lv NMOS | regeneration at 1.08 V |
| M14 to M17 (hv NMOS) | 1.5 / 0.45 um | reset outputs and legs, the leg reset removes the last decision |
| C11 to C15 | 1.2 x 1.2 um | wire estimates on the legs, outputs and tail, to be dropped once the cell is drawn |
| M18 to M29 | 0.6 / 0.4 um NOR, 1 / 0.5 um buffers | SR latch, output buffer and a matching dummy on q |
| M30, M31 | 8 / 1 um hv | clk level stage on vlog, wide PMOS for ss at 1.08 V |
| M32, M33 | 2 / 1 um lv | clk driver |

Every MOS has its junction areas written in the schematic, from the kit's own finger geometry.

## Testbenches

Every bench drives `strobe` from an sg13_hv inverter on vdrv (24 / 10 um), itself driven by a 915 MHz trapezoid with 80 ps edges through 50 ohm. The strobe then has 20 to 80% edges of about 60 ps (fall) and 85 ps (rise) into the detector at typical. The drain is fed through 50 ohm (10 ohm in the timing bench), `decision` is loaded by a small lv inverter and 5 fF, and `clk` by an lv inverter and 10 fF.

- `detector_offset` bisects a held drain level between -100 and +100 mV in 7 steps and prints `offset_mv` at the drain, within 0.8 mV. A run that never brackets the flip, or whose measure fails, prints nothing.
- `detector_polarity` holds the drain at +20 mV and then -20 mV and reads `decision` at the sixth rising edge of `clk`.
- `detector_timing` drives the drain with a 5 V/ns falling ramp and bisects its zero crossing against the strobe's falling crossing of 0.7 V. `sample_delay_ps` is the effective sampling instant at the corner's vlog (negative means before the 0.7 V crossing), and `sample_shift_ps` is its change from vlog 1.32 V to 1.08 V with vdrv held.

## Results

All figures are from the schematic netlist, with junction areas and the wire estimates above.

| Bench | Corner | Figure | Value | CPU time |
|---|---|---|---|---|
| detector_offset | typical, no mismatch | offset_mv | 2.3 mV | about 9 s |
| detector_offset | typical, 3 mismatch samples | offset_mv | -11.7 to 11.7 mV, sigma 13.1 mV | about 9 s each |
| detector_polarity | typical | decision_pos, decision_neg | 1, 0 | about 11 s |
| detector_polarity | slow_hot | decision_pos, decision_neg | 1, 0 | about 10 s |
| detector_polarity | fast_cold | decision_pos, decision_neg | 1, 0 | about 9 s |
| detector_timing | typical | sample_delay_ps | -50.0 ps | about 58 s |
| detector_timing | typical | sample_shift_ps | 2.4 ps | |

We also ran a few one-off transients and an AC run outside the benches, at typical unless stated:
- The divider ratio from the drain to the drain-side hold capacitor while tracking is 0.2500 at 1 MHz, 0.2540 at 100 MHz and 0.2509 at 915 MHz.
- The detector draws 370 uW from vdrv and vlog with the drain held at 20 mV (190 uW of it from vdrv). The divider's own dissipation from a swinging drain is not included, and is estimated at about 40 uW at a 0.8 V drain supply.
- The strobe input takes 167 fC on a rising edge, an effective 84 fF at 2.0 V.
- From the strobe's falling 0.7 V crossing, the StrongARM output reaches 0.6 V after 403 ps at typical, 490 ps at slow_hot, 236 ps at fast_cold and about 700 ps at slow_cold, while `clk` crosses 0.6 V after 709, 806, 648 and 760 ps.

## Open points

- At slow_cold the latch resolves a 20 mV drain step only about 60 ps before `clk` rises, so `decision` can change at the synchroniser's sampling edge. The SAR waits 15 cycles per decision, so it then takes the same decision one cycle later, but the margin is not met. The hv PMOS tail and the lv NMOS threshold at -40 C and 1.08 V set this limit.
- The hold capacitor is about twice the latch input capacitance. Kickback from the latch reaches about 100 mV on the held node after regeneration and is cleared in the next tracking phase.
- The offset bench holds the drain at DC, so divider decompensation and the sampling instant are not part of `offset_mv`.
- The timing bench has been run at typical only, and none of the benches has been run at the split-supply crossings yet.
