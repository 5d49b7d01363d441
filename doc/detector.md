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

| Devices | Size (W / L, or PMOS and NMOS width at one L) | Reason |
|---|---|---|
| R1 to R8 (rhigh) | 2 x 16 um units, 8 squares each | three over one gives 1:4 from identical units. The 32 um2 units halve the divider's share of the offset spread against 1 x 8 um (8.9 to 4.1 mV at the drain) |
| C1, C5 (cap_cmim) | 8.12 x 8.12 um, 100 fF | top leg, sets the drain load near 0.1 pF. It is a little larger than the bottom units because the drawn tap wiring (about 23 fF to vss) completes the bottom leg |
| C2, C3, C6, C7 | two 8 x 8 um units | bottom leg, the same on the replica side so both taps take the same strobe kick |
| M1, M2 (hv NMOS) | 8 / 0.45 um | about 280 ohm at a 2 V gate, so the hold lag and its spread over corners stay small (a 4 um switch sampled 85 ps ahead of the strobe at slow_hot) |
| C9, C10 | 5.6 x 5.6 um, 48 fF | hold capacitors, about twice the latch input |
| M3, M4 | hv PMOS 6 um, NMOS 3 um, L 0.45 um | first latch clock stage, the 3 um NMOS starts the reset early enough at ss and 105 C |
| M5, M6 | hv PMOS 8 um, NMOS 4 um, L 0.45 um | second stage, drives the reset gates only |
| M7 (hv PMOS tail) | 48 / 0.45 um | hv PMOS gives about 11 uA/um at 1.2 V and less than half that at ss and -40 C, and 32 um left a 5 mV latch input unresolved at the reset |
| M8, M9 (lv PMOS input) | 12 / 0.18 um | 2.16 um2 gives 2.1 mV pair sigma from threshold mismatch, short L for speed at slow_cold. The kit's 2 nm length mismatch adds more at this L (doc/failures/detector_offset.md) |
| M10, M11 / M12, M13 | 4 / 0.13 um lv PMOS, 3 / 0.13 um lv NMOS | regeneration at 1.08 V, minimum L because a 0.25 um L leaves no decision at slow_cold |
| M14 to M17 (hv NMOS) | 1.5 / 0.45 um | reset outputs and legs, the leg reset removes the last decision |
| M40, M41 (hv NMOS) | 1.5 / 0.45 um | output and leg equalizers, same size as the resets |
| C11 to C15 | 1.2 x 1.2 um | wire estimates on the legs, outputs and tail, to be dropped once the cell is drawn |
| M18 to M21 | lv PMOS 0.6 um, NMOS 1 um, L 0.13 um | inverters on the StrongARM outputs, strong pull-down for the set edge |
| M22 to M29 | 2 / 0.13 um lv, NMOS in series pairs | NAND SR latch, flips before the reset at ss and -40 C |
| M30 to M33 | lv PMOS 2 um, NMOS 1 um, L 0.13 um | output buffer on q and a matching dummy on qb |
| M34, M35 | hv PMOS 4 um, NMOS 1 um, L 0.45 um | clk level stage on vlog, PMOS held to 4 um to limit the strobe load |
| M36 to M39 | lv PMOS 1 um, NMOS 0.5 um, then PMOS 2 um, NMOS 1 um, L 0.13 um | two inverters, the second drives the logic's clock tree |

Every MOS has its junction areas written in the schematic, from the kit's own finger geometry.

## Testbenches

Every bench drives `strobe` from an sg13_hv inverter on vdrv (24 / 10 um), itself driven by a 915 MHz trapezoid with 80 ps edges through 50 ohm. The strobe then has 20 to 80% edges of about 60 ps (fall) and 85 ps (rise) into the detector at typical. The drain is fed through 50 ohm (10 ohm in the timing bench), `decision` is loaded by a small lv inverter and 5 fF, and `clk` by an lv inverter and 10 fF.

- `detector_offset` bisects a held drain level between -250 and +250 mV in 8 steps and prints `offset_mv` at the drain, within 1 mV. During every switch-off half period a pulse in series with the held level swings the drain to 3.5 vdd and back, so the held level is reached through the divider and the track-and-hold as in the amplifier. The divider settles with a time constant of about 3 ns, so the first run lasts 16 carrier cycles and every later run starts from the state that the one before ended in (taps, tail and SR latch, by `.ic`, at the end of a tracking half period with the latch reset) and lasts 3 cycles. Each run reads the decision of its second last sample at the `clk` rise that the logic would use. On samples 1, 2 and 5 at typical this gives the same answer, within one bisection step, as runs of 24 cycles from a cold start. A run that never brackets the flip, or whose measure fails, prints nothing.
- `detector_polarity` steps the drain from +20 mV to -20 mV and back in the middle of a tracking phase, four carrier cycles apart. `decision_pos` and `decision_neg` are the levels read at the last `clk` rise before each step. On the first cycle after each step, `decision_margin_ps` is the time from `decision` crossing half of vlog to the `clk` rise that takes it (the one after the next strobe fall), and `decision_hold_ps` is the time from the `clk` rise after the step cycle's own strobe fall to that crossing. Each prints the smaller of the two steps. A held drain cannot show a decision that lags by a cycle or sticks, which is why the drain is stepped.
- `detector_timing` drives the drain with a 5 V/ns falling ramp and bisects its zero crossing against the strobe's falling crossing of 0.7 V. `sample_delay_ps` is the effective sampling instant at the corner's vlog (negative means before the 0.7 V crossing), and `sample_shift_ps` is its change from vlog 1.32 V to 1.08 V with vdrv held. The drain starts at 0 V and rises to +0.6 V during the first nanosecond, because the operating point with the drain at +0.6 V does not converge at ss and -40 C.
- `detector_divider` swings the drain as the amplifier does, from the strobe's rise to about 180 ps before its fall, with a mean of vdd above a level of 0 V, and runs 18 carrier cycles so the divider settles. `divider_error_mv` is 4 times the tap difference less the drain at the strobe's falling 0.7 V crossing, with the drain still, so it holds the divider's error apart from the sampling instant. The level then steps by 100 mV while the switch conducts, and `divider_step_mv` is the change of that error at the next sample. The project row `detector_divider_error` holds the settled error within 18 mV at vdd of 0.7, 0.8 and 0.9 V, the share of the 175 mV turn-on error budget at 0.7 V that the architecture gives to divider decompensation. The step error is printed only, because it decays with the divider's 3 ns time constant and is below 1 mV when the logic takes the decision 15 cycles later.

## Results

All figures are from the schematic netlist, with junction areas and the wire estimates above, at the commit that adds the detector_divider bench (2 x 16 um divider units, 4 um trims). They were taken with `signoff sim` one bench at a time. CPU times are for one ngspice thread. The drawn cell's figures, which the amplifier now uses, are in doc/detector_layout.md and in the README's results.

| Bench | Figure | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| detector_offset, 30 samples | sigma of offset_mv | 29.4 mV | 25.6 mV | 16.5 mV | 40.9 mV |
| detector_offset, 30 samples | mean of offset_mv | 22.1 mV | 54.0 mV | 42.1 mV | -19.0 mV |
| detector_polarity | decision_pos, decision_neg | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| detector_polarity | decision_margin_ps | 755 ps | 636 ps | 659 ps | 867 ps |
| detector_polarity | decision_hold_ps | 272 ps | 358 ps | 323 ps | 177 ps |
| detector_polarity | settle_fall_ps, settle_rise_ps | 563, 629 ps | 839, 938 ps | 849, 959 ps | 357, 406 ps |
| detector_timing | sample_delay_ps | -34.4 ps | -61.6 ps | -38.2 ps | -20.8 ps |
| detector_timing | sample_shift_ps | -0.11 ps | -0.35 ps | 0.38 ps | -0.32 ps |
| detector_divider, vdd 0.7 V | divider_error_mv | 3.4 mV | -48.2 mV | -30.2 mV | 45.1 mV |
| detector_divider, vdd 0.8 V | divider_error_mv | -0.3 mV | -60.5 mV | -41.0 mV | 47.9 mV |
| detector_divider, vdd 0.9 V | divider_error_mv | -6.4 mV | -73.4 mV | -52.7 mV | 49.5 mV |
| detector_divider, vdd 0.8 V | divider_step_mv | -4.6 mV | -5.3 mV | -3.4 mV | -5.4 mV |

One offset run (8 bisection runs of one sample, sample 5) takes 8.0 s at typical and fast_cold, 5.3 s at slow_hot and 6.1 s at slow_cold, and one detector_divider run about 3.5 s.

The landed circuit (commit 468a918) gives a sigma of 30.0 mV at typical, 25.3 mV at slow_hot and 15.5 mV at slow_cold with this bench, against 29.0, 23.9 and 15.4 mV with the earlier bench that read a divider still settling. Its offsets at typical are larger and spread the same (mean 54.0 mV).

The offset's split by device group at typical is in doc/failures/detector_offset.md. It was taken with mismatch on one group at a time (the kit's `mm_ok=0` on every other instance) over the same 30 seeds, on the landed circuit for the input pair (25.0 mV), the regeneration and reset devices (31.3 mV) and the track-and-hold (6.3 mV), and with the 2 x 16 um divider units before the trim for the divider (4.1 mV, against 8.9 mV with 1 x 8 um units).

## Divider error

The divider's error with a swinging drain is not a plain decompensation. Its small-signal ratio as loaded is close to 1:4 (a 100 mV step reads within 5% at the next sample), but the settled error at typical grew with the square of vdd before the trim (-12.5, -48 and -111 mV at vdd of 0.4, 0.8 and 1.2 V, 1 x 8 um units, 2.9 um trims). With the gate of M8 moved to the reference hold node in a scratch netlist, the error at 0.8 V fell from -48 to +0.8 mV, so the input pair is the nonlinear load. The hold node follows the tap up to about a quarter of the drain peak while the StrongARM is still in its evaluated state (tail and legs near vlog). M8 turns off as its gate rises, and the latch reset about 190 ps after the strobe rise changes its channel charge again while the tap is high. The reference side sees neither, so the tap on the drain side ends each swing low. An NMOS that resets the tail with the latch clock left the error unchanged, and hold switches in series with latch-clock switches made it linear but -132 mV at 0.8 V, because the tap then sees the rise without the hold load.

On the schematic, 4 um bottom trims nulled the error at typical and 0.8 V. In the drawn cell the taps' wiring takes their place and the 8.12 um top leg nulls it (-2.8 mV at typical and 0.8 V, +2.7 to -10.0 mV over 0.7 to 0.9 V, detector_divider, extracted). It moves with the corner because the latch clock's delay does, and it misses the 18 mV row at slow_hot, slow_cold and fast_cold. A fix must keep the input pair in one state while the hold node tracks, for example by resetting the StrongARM at the strobe's rise, which needs the longer evaluation window described in doc/failures/detector_offset.md.

## Layout

The sizes above are the ones to draw. The offset row stays open with its three attempts until the rest of the specification is built, so the cell is drawn as it stands. The wire estimates C11 to C15 stay in the schematic until the layout lands. The matching the offset needs:
- M8 and M9 common-centroid (ABBA per finger pair) with dummies at both ends, since the pair's length mismatch is the second largest term.
- M10 with M11 and M12 with M13 each common-centroid and placed symmetric about the latch axis, with matched output and leg wiring (C11 to C14 stand for equal loads).
- R1 to R4 and R5 to R8 interleaved in one array of eight identical 2 x 16 um units, the drain-side and replica strings alternating, with dummy units at both ends.
- C1 to C3 and C5 to C7 in one capacitor array, each side made of the same units, the two sides placed mirror-symmetric.
- M1 and M2 matched and mirror-symmetric, with C9 and C10 beside them as a matched pair, and the tapd and tapr routing of equal length.

## Redesign

The present detector samples 7 to 71 ps after turn-on and decides every carrier cycle, so the loop does not find the zero-voltage code (doc/design_review.rst). A first redesign with a replica strobe and a second hold is recorded in doc/failures/strobe_threshold_device.md, detector_gated_hold.md, detector_vlog_clock.md, detector_transfer_order.md, sample_lead_spread.md and detector_redesign_extracted.md. The second step keeps today's strobe and first hold and decides once per tick: the first hold is moved into a cleared 48 fF second hold through a vdrv-domain window over four carrier cycles, an always-on preamplifier drives a StrongARM that evaluates once, and the logic's four-cycle `sample` enables it through a flop on `clk`. It is drawn, DRC clean and LVS matched, but not in the amplifier, because its extracted cell does not evaluate at the slow corners (doc/failures/detector_second_hold.md, with the patch and netlist, and detector_window_runt.md).

## Open points

- The offset sigma misses 25 mV at typical (29.4 mV), slow_hot (25.6 mV) and fast_cold (40.9 mV). Three attempts are recorded in doc/failures/detector_offset.md.
- The divider error row misses at slow_hot, slow_cold and fast_cold (above).
- The split-supply crossings and the power figure have not been rerun since the equalizers.
- The strobe load has not been measured again since the equalizers. The divider change does not load the strobe.
