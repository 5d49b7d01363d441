# Zero-voltage detector

The detector decides once per carrier cycle whether the switch drain is above or below ground just before the switch turns on. The drain is divided by 4 in a compensated rhigh and cap_cmim divider, and a replica divider from vss gives the reference input the same source impedance. Both divided nodes are tracked onto matched hold capacitors through sg13_hv NMOS switches whose gates are the strobe itself. The strobe is high while the power switch is off, so the hold switches open on its falling edge and the sampling instant is set in the vdrv domain.

A PMOS-input StrongARM on vlog compares the two held voltages. Its tail is an sg13_hv PMOS driven by the strobe, and its four reset NMOS (outputs and legs) are sg13_hv devices driven by a latch clock made from the strobe by two sg13_hv inverters on vdrv. The latch therefore resets while the strobe is high and starts to evaluate about 190 ps after the strobe's falling crossing of 0.7 V, when the hold switches have opened. The reset must start early in the strobe-high phase, because the kickback of the reset edge has to be cleared by tracking before the next sample. The evaluation window is therefore about the strobe-low half period, and the tail is sized so that a 20 mV drain step resolves and sets the SR latch inside it at ss, -40 C and 1.08 V.

Two more sg13_hv NMOS on the latch clock short the outputs to each other and the legs to each other during the reset. They are needed because the reset devices alone do not clear the last decision at ss and 105 C. The tail is still charged when the reset starts, and it drains through the winning side, whose cross-coupled PMOS is held on by the losing output at ground. The winning output then stayed at up to 1.27 V through the reset at vlog 1.32 V. Once the strobe fell and the tail turned on, that residue regenerated toward the last decision before the reset released, so a held input of -20 mV still read 1. This appeared as a 20 ps move of the sampling instant between vlog 1.08 V and 1.32 V. With the equalizers the residue is common mode and the move is below 1 ps at every corner.

Both StrongARM outputs reset low. Each drives a small inverter, and the inverters set and reset a NAND SR latch that holds the last decision through the reset phase. The inverters keep the latch's load off the StrongARM outputs, and the NAND latch has no series PMOS in its set path. The decision is 1 when the drain was above ground at the sample.

`clk` is the strobe brought to vlog and inverted, through an sg13_hv inverter on vlog and two lv inverters. It rises 180 to 530 ps after the strobe's falling 0.7 V crossing, depending on the corner. The logic's synchroniser samples `decision` on that edge, so it takes the decision of the previous carrier cycle, which settled 690 ps or more before. The decision of the current cycle settles at least 150 ps after the same edge, which is the hold side.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| drain | in | -0.7 to 3.6 V | switch drain, loaded by about 0.1 pF of divider |
| strobe | in | vdrv | replica of the final driver stage, high while the switch is off |
| clk | out | vlog | strobe at vlog level, inverted (rises on the strobe's falling edge) |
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
| M1, M2 (hv NMOS) | 8 / 0.45 um | about 280 ohm at a 2 V gate, so the hold lag and its spread over corners stay small (a 4 um switch sampled 85 ps ahead of the strobe at slow_hot) |
| C9, C10 | 5.6 x 5.6 um, 48 fF | hold capacitors, about twice the latch input |
| M3, M4 | 6 / 3 um hv | first latch clock stage, the 3 um NMOS starts the reset early enough at ss and 105 C |
| M5, M6 | 8 / 4 um hv | second stage, drives the reset gates only |
| M7 (hv PMOS tail) | 48 / 0.45 um | hv PMOS gives about 11 uA/um at 1.2 V and less than half that at ss and -40 C, and 32 um left a 5 mV latch input unresolved at the reset |
| M8, M9 (lv PMOS input) | 12 / 0.18 um | 2.16 um2 gives 2.1 mV pair sigma at the latch, short L for speed at equal area |
| M10, M11 / M12, M13 | 4 / 0.13 um lv PMOS, 3 / 0.13 um lv NMOS | regeneration at 1.08 V |
| M14 to M17 (hv NMOS) | 1.5 / 0.45 um | reset outputs and legs, the leg reset removes the last decision |
| M40, M41 (hv NMOS) | 1.5 / 0.45 um | output and leg equalizers, same size as the resets |
| C11 to C15 | 1.2 x 1.2 um | wire estimates on the legs, outputs and tail, to be dropped once the cell is drawn |
| M18 to M21 | 0.6 / 1 um lv | inverters on the StrongARM outputs, strong pull-down for the set edge |
| M22 to M29 | 2 um lv, NMOS in series pairs | NAND SR latch, flips before the reset at ss and -40 C |
| M30 to M33 | 2 / 1 um lv | output buffer on q and a matching dummy on qb |
| M34, M35 | 4 / 1 um hv | clk level stage on vlog, PMOS held to 4 um to limit the strobe load |
| M36 to M39 | 1 / 0.5 um and 2 / 1 um lv | two inverters, the second drives the logic's clock tree |

Every MOS has its junction areas written in the schematic, from the kit's own finger geometry.

## Testbenches

Every bench drives `strobe` from an sg13_hv inverter on vdrv (24 / 10 um), itself driven by a 915 MHz trapezoid with 80 ps edges through 50 ohm. The strobe then has 20 to 80% edges of about 60 ps (fall) and 85 ps (rise) into the detector at typical. The drain is fed through 50 ohm (10 ohm in the timing bench), `decision` is loaded by a small lv inverter and 5 fF, and `clk` by an lv inverter and 10 fF.

- `detector_offset` bisects a held drain level between -250 and +250 mV in 8 steps and prints `offset_mv` at the drain, within 1 mV. During every switch-off half period a pulse in series with the held level swings the drain to about 3.5 vdd and back, so the held level is reached through the divider and the track-and-hold as in the amplifier. A run that never brackets the flip, or whose measure fails, prints nothing. The interval was widened from +-100 mV because 6 of the 120 mismatch runs of the whole signoff run never bracketed the flip once the swing was added.
- `detector_polarity` steps the drain from +20 mV to -20 mV and back in the middle of a tracking phase, four carrier cycles apart. `decision_pos` and `decision_neg` are the levels read at the last `clk` rise before each step. On the first cycle after each step, `decision_margin_ps` is the time from `decision` crossing half of vlog to the `clk` rise that takes it (the one after the next strobe fall), and `decision_hold_ps` is the time from the `clk` rise after the step cycle's own strobe fall to that crossing. Each prints the smaller of the two steps. A held drain cannot show a decision that lags by a cycle or sticks, which is why the drain is stepped.
- `detector_timing` drives the drain with a 5 V/ns falling ramp and bisects its zero crossing against the strobe's falling crossing of 0.7 V. `sample_delay_ps` is the effective sampling instant at the corner's vlog (negative means before the 0.7 V crossing), and `sample_shift_ps` is its change from vlog 1.32 V to 1.08 V with vdrv held. The drain starts at 0 V and rises to +0.6 V during the first nanosecond, because the operating point with the drain at +0.6 V does not converge at ss and -40 C.

## Results

All figures are from the schematic netlist, with junction areas and the wire estimates above, and with the equalizers unless stated. CPU times are for one ngspice thread.

| Bench | Corner | Figure | Value | CPU time |
|---|---|---|---|---|
| detector_offset | typical, no mismatch | offset_mv | 28.3 mV | 12 s |
| detector_offset | slow_hot, no mismatch | offset_mv | 32.2 mV | 10 s |
| detector_offset | slow_cold, no mismatch | offset_mv | 22.5 mV | 10 s |
| detector_offset | typical, 30 mismatch samples | offset_mv | -8.8 to 96.7 mV, mean 31.8 mV, sigma 25.5 mV | 319 s in all |
| detector_offset | fast_cold, 30 mismatch samples | offset_mv | -38.1 to 112.3 mV, mean 20.9 mV, sigma 35.8 mV | 407 s in all |
| detector_polarity | typical | decision_pos, decision_neg | 1, 0 | 8 s |
| detector_polarity | typical | decision_margin_ps, decision_hold_ps | 763 ps, 268 ps | |
| detector_polarity | slow_hot | decision_pos, decision_neg | 1, 0 | 8 s |
| detector_polarity | slow_hot | decision_margin_ps, decision_hold_ps | 664 ps, 335 ps | |
| detector_polarity | slow_cold | decision_pos, decision_neg | 1, 0 | 8 s |
| detector_polarity | slow_cold | decision_margin_ps, decision_hold_ps | 694 ps, 297 ps | |
| detector_polarity | fast_cold | decision_pos, decision_neg | 1, 0 | 8 s |
| detector_polarity | fast_cold | decision_margin_ps, decision_hold_ps | 874 ps, 176 ps | |
| detector_timing | typical | sample_delay_ps, sample_shift_ps | -47.7 ps, 0.2 ps | 73 s |
| detector_timing | slow_hot | sample_delay_ps, sample_shift_ps | -84.6 ps, 0.3 ps | 74 s |
| detector_timing | slow_cold | sample_delay_ps, sample_shift_ps | -51.3 ps, 0.1 ps | 66 s |
| detector_timing | fast_cold | sample_delay_ps, sample_shift_ps | -29.2 ps, 1.0 ps | 67 s |

Without the equalizers, detector_timing gave -85.7 ps and 20.2 ps at slow_hot. The same 30 mismatch samples gave a sigma of 24.8 mV at typical and 28.9 mV at fast_cold, where one sample never bracketed the flip within +-100 mV and is left out. Over the 29 fast_cold samples that both cells bracket, the equalizers raise the sigma from 28.9 to 31.9 mV.

The split-supply crossings are not corners of the signoff configuration. We ran them on the cell without the equalizers, with the supplies written into copies of the benches, the first at the slow_cold process and temperature and the second on a deck taken from a fast_cold run with the temperature set to 105 C.

| Bench | Crossing | Figure | Value | CPU time |
|---|---|---|---|---|
| detector_timing | ss, -40 C, vdrv 2.2 V, vlog 1.08 V | sample_delay_ps, sample_shift_ps | -43.2 ps, 0.5 ps | 58 s |
| detector_timing | ff, 105 C, vdrv 1.8 V, vlog 1.32 V | sample_delay_ps, sample_shift_ps | -56.7 ps, 2.4 ps | 56 s |
| detector_polarity | ss, -40 C, vdrv 2.2 V, vlog 1.08 V | decision_margin_ps, decision_hold_ps | 758 ps, 238 ps | 10 s |
| detector_polarity | ff, 105 C, vdrv 1.8 V, vlog 1.32 V | decision_margin_ps, decision_hold_ps | 828 ps, 218 ps | 9 s |

We also ran a few one-off transients and an AC run outside the benches, at typical unless stated:
- The divider ratio from the drain to the drain-side hold capacitor while tracking is 0.2500 at 1 MHz, 0.2540 at 100 MHz and 0.2509 at 915 MHz. This was run before the latch changes, which do not load the divider.
- The detector draws 420 uW from vdrv and vlog with the drain held at 20 mV (198 uW of it from vdrv), on the cell without the equalizers. The divider's own dissipation from a swinging drain is not included, and is estimated at about 40 uW at a 0.8 V drain supply.
- The strobe input charge, integrated over 250 ps either side of the strobe's 0.9 V crossing with the benches' strobe inverter, is 203.6 fC on the rising edge and 199.9 fC on the falling edge. The cell without the equalizers gives 205.9 fC and 200.9 fC in the same run. An earlier run with another integration window gave 218 fC for that cell.
- From the strobe's falling 0.7 V crossing to `decision` crossing half of vlog after a 20 mV drain step (settle_fall_ps and settle_rise_ps of detector_polarity), the slower of the two steps takes 619 ps at typical, 906 ps at slow_hot, 926 ps at slow_cold and 397 ps at fast_cold.
- At slow_hot and vlog 1.08 V, with the drain crossing zero 96 ps before the strobe's 0.7 V crossing, both hold nodes are pulled about 0.15 V below ground as the strobe falls and the tail discharges, and both taps sit 40 to 55 mV above their DC level before the ramp. This was run on the cell without the equalizers.

## Open points

- The offset sigma misses the specification's 25 mV by 0.5 mV at typical (25.5 mV) and by 10.8 mV at fast_cold (35.8 mV). The means are 31.8 mV and 20.9 mV, mostly the settling residue of the drain swing. The input pair alone gives about 8.4 mV at the drain, so the divider, the hold switches and the swing's residue set most of the spread. Several samples land on the same bisection value (43.9 mV in 7 of 30 at typical), which points to a decision that does not change smoothly with the held level. This has not been traced.
- The equalizers raise the sigma at fast_cold by about 3 mV on the same samples. A version with the output equalizer alone has not been run.
- sample_delay_ps is -84.6 ps at slow_hot against -29 to -57 ps elsewhere, and the equalizers moved it by 1 ps, so the early sample there comes from the track-and-hold and the divider rather than from the latch. The replica chain has to absorb the whole spread to keep the sample 0 to 10 ps ahead of the switch gate.
- The equalizers leave the strobe load within 1% of the cell before them, but that cell was already 26% above the cell with the 32 um tail (218 fC against 173 fC in the earlier run), for which the replica chain was sized. The strobe's falling edge and the strobe lead in the amp bench must be checked again.
- At ss and -40 C, qb has risen to about 80% of vlog when the StrongARM's outputs start to reset, and q completes its fall during the reset. A smaller drain step, or a mismatch sample whose offset cancels most of the step, can leave the decision to the next cycle there.
- The hold capacitor is about twice the latch input capacitance. Kickback from the latch reaches about 100 mV on the held node after regeneration and is cleared in the next tracking phase.
- The split-supply crossings and the power figure have not been rerun with the equalizers.

## Hold switches at 8 um

The hold switches were widened from 4 to 8 um after the whole amplifier calibrated low at slow_hot. The wider switch halves the tracking lag and its spread over corners. On the schematic, detector_timing gives a sample_delay_ps of -32.0 ps at typical and -59.2 ps at slow_hot with 8 um switches, against -47.7 ps and -84.6 ps with 4 um. The whole sign-off run with 8 um switches gives these figures:

| Bench | Figure | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| detector_timing | sample_shift_ps | -0.11 ps | -0.35 ps | 0.37 ps | 0.85 ps |
| detector_polarity | decision_margin_ps | 757 ps | 640 ps | 663 ps | 869 ps |
| detector_polarity | decision_hold_ps | 269 ps | 353 ps | 316 ps | 175 ps |
| detector_offset, 30 samples | sigma of offset_mv | 29.6 mV | 25.7 mV | 13.5 mV (28 samples) | 41.3 mV |
| detector_offset, 30 samples | mean of offset_mv | 27.7 mV | 37.6 mV | 22.7 mV | 12.4 mV |

Two slow_cold samples failed at the operating point in that run. The bench now ramps vdrv and vlog in 100 ps, and a later run at slow_cold gave all 30 samples with a sigma of 15.4 mV.

Two scratch runs at typical looked for the cause of the spread, and neither found it. Widening the divider's rhigh units to 2 x 16 um left the sigma at 29.0 mV over 30 samples, so the resistors' matching is not the limit. Starting the drain at the average of its swing, so that the divider's resistive path (about 18 ns) needs no settling, gave 30.7 mV, so the divider's start-up is not the cause either. That run also raised the offset without mismatch from 28 mV to 67 mV, which we do not understand yet.

Ramping the supplies at power-up added a clk edge in about a third of the samples, so the bench read those samples one decision early. It now reads at the first clk edge after 3.6 ns, the same edge in every sample. With that, 30 samples give a sigma of 29.0 mV at typical and 40.8 mV at fast_cold (schematic, scratch configuration of the bench alone), so the spread is not an artefact of the read edge.
