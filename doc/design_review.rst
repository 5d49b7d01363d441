Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it, a second review of the plan followed, and the first landed circuit was reviewed from its netlists, benches and raw files. The table keeps one line for each finding that held, with the fix and the run that covers it. Runs marked *not made yet* are still open in ``signoff/pending`` or in the crossings below.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Latch timed off the gate
     - A strobe inverter tripping at the switch threshold adds 70 to 130 ps, while Ron C collapses the drain in 7 to 14 ps, so the latch sees its own offset.
     - Serious
     - The strobe is a vdrv-domain replica of the third driver stage followed by two sg13_hv inverters, and the detector samples on a track-and-hold opened by the strobe itself.
     - amp bench ``strobe_lead_ps`` and ``von_ratio`` at every corner. A project row on the lead is not written yet, because the lead that gives zero error differs by corner (see the slow_hot line below).
   * - Timing line of the turn-on budget too small
     - The drain still falls at 3 to 5 V/ns at turn-on, so 50 ps of early sampling reads about 230 mV.
     - Serious
     - Budget counts 5 mV/ps and a 0 to 10 ps window.
     - ``turn_on_voltage`` and ``turn_on_voltage_mismatch``, amp bench, every corner.
   * - Corners never split vdrv from vlog
     - ss, -40 C, vdrv 2.2 V, vlog 1.08 V: a bank level shifter can stick.
     - Serious
     - Level shifters with 4 um hv pull-downs against 1/1 um hv pull-ups. The strobe stays in the vdrv domain.
     - Bank and detector runs at both split crossings: *not made yet* for the bank.
   * - Search starts while the buffer settles
     - Duty near 45% at the first tick moves the optimum by 4 to 5 steps.
     - Moderate
     - 3 idle ticks, reset released at the end of the ramp.
     - ``buffer_startup`` (22 ns at typical, 32 ns at slow_cold) and ``calibration_cycles`` (10) at every corner.
   * - NAND latch after a PMOS-input StrongARM
     - Both outputs reset low, so a NAND latch reads 1 on every tick and the code ends at 0.
     - Moderate
     - NOR SR latch, decision 1 when the divided drain is above ground.
     - ``detector_polarity`` (project rows ``detector_polarity_positive`` and ``detector_polarity_negative``).
   * - Output power at slow_hot did not close
     - With wcs capacitors and slow edges the plan's R of 20 ohm gave 3.8 to 4.2 dBm.
     - Serious
     - R of 16 ohm, bank branches of Q about 30, final stage edges near 150 ps.
     - ``pout_slow_hot`` and ``function_corners``: 4.64 dBm at slow_hot in the whole sign-off run.
   * - Slow gate edges stretch conduction
     - The switch conducts above 0.62 V, below mid-swing, so slow edges give more than 50%.
     - Serious
     - The final stage is skewed (520/260 um) and the front of the chain has a fanout near 2.2.
     - Project row ``driver_duty`` (45 to 55%) at every corner, and ``second_harmonic``.
   * - Series capacitor decides whether a zero crossing exists
     - fast_cold with bcs capacitors and Cs near zero slope: no zero crossing for any shunt C.
     - Serious
     - Cs keeps a falling-drain crossing. With the loaded Q raised to 4, Cs is 3.09 pF at the same excess reactance.
     - Code sweep at typical (``make sweep``). The sweeps at the other corners and crossings are *not made yet*.
   * - CI over 30 minutes on 2 cores
     - 20 amp runs of 5 minutes each.
     - Moderate
     - 240 ns transient, trapezoidal integration with the default reltol and a 10 ps step ceiling, 1 mm switch in 40 fingers.
     - CPU time of one amp run at typical with the drawn switch and bank: 127 s against 240 s (``signoff sim``, user time). The threshold copy in the amp bench is the kit device, so the switch's 40 extracted fingers appear once. The whole of ``.ci/run`` takes 8.6 minutes on 8 cores.
   * - Latch sampling instant moves with vlog (second review, case 1)
     - vdrv at 1.8 V and vlog from 1.08 to 1.32 V moves a vlog-supplied tail's turn-on by 240 mV, about 33 ps.
     - Serious
     - Track-and-hold switches gated by the vdrv-domain strobe fix the sampling instant, and the latch decides afterwards on the held values.
     - Project row ``detector_vlog_shift`` (within 5 ps) at every corner. The split crossings were run once outside CI on the cell before the equalizers and wider hold switches (doc/detector.md), and are not rerun yet.
   * - Strobe polarity and lead (second review, case 2)
     - A replica of the final stage rises with the gate, so a PMOS-input latch would evaluate at turn-off.
     - Serious
     - The strobe has the polarity of the third stage's output and falls near turn-on. Its lead over the gate is set from the detector's sampling delay.
     - amp bench ``strobe_lead_ps`` (-76 ps at typical, -99 ps at slow_hot) and ``turn_on_voltage`` (0.04 to 0.13 of vdd at the four corners).
   * - Driver too slow at slow_hot (found here)
     - With a taper of 4 and a 2:1 PMOS ratio, the third stage never fell at slow_hot and the gate stayed low.
     - Serious
     - Fanout near 2.2 and 3:1 PMOS in the front stages (doc/failures/driver_too_slow.md).
     - Driver bench at every corner. Its rise at slow_hot (160 ps) still misses the 150 ps project row.
   * - Sampling early at slow_hot (found here)
     - With 4 um hold switches the detector sampled 85 ps ahead of the strobe at slow_hot against 48 ps at typical, so the loop settled low (drain at -0.18 V at turn-on, von_ratio 0.252).
     - Serious
     - Hold switches of 8 um: the sampling delay became 59 ps at slow_hot and 32 ps at typical (detector_timing), and one amp run at slow_hot gave von_ratio 0.049 (doc/failures/strobe_timing.md).
     - ``turn_on_voltage`` at every corner.
   * - Latch memory at slow_hot (found here)
     - At ss, 105 C the weak reset left the last winner's output high, and the latch carried about 20 mV of its previous decision, which moved the sampling instant by 20 ps with vlog.
     - Serious
     - Two sg13_hv equalizers on the latch clock across the outputs and the legs.
     - Project row ``detector_vlog_shift`` at every corner.
   * - Decision late at the synchroniser (found here)
     - A NOR latch with stacked PMOS settled 44 ps before its clk edge at typical and missed the edge at slow_cold and slow_hot.
     - Serious
     - Input inverters into a NAND SR latch, a stronger tail, and clk taken from the strobe's falling edge.
     - Project rows ``detector_decision_setup`` and ``detector_decision_hold`` at every corner.
   * - Offset with a swinging drain (found here)
     - With the drain swung to 3.5 vdd before each held level, the offset sigma over 30 samples is 29.6 mV at typical and 41.3 mV at fast_cold, against 20 mV (8 samples) with the drain held at DC.
     - Serious
     - Superseded by the settled-divider line below.
     - ``detector_offset_sigma`` at every corner, pending.
   * - Turn-off loss at slow_hot (review of the first circuit, case 1)
     - At slow_hot the switch took 3.3 mW of 11.1 mW at the drain, 2.3 mW of it while the gate fell, so drain efficiency at 0.8 V was 33.9%.
     - Serious
     - A probed scratch bench showed that at the zero-voltage code a faster fall leaves the efficiency within 0.1 point, so the skew alone is not the fix. The final stage is skewed to 480/300 um (fall 120 ps at slow_hot), the choke went from 11.95 to 20 nH, the bank's unit switches from 22 to 44 um and its fixed capacitor to 9 um (doc/failures/efficiency_slow_hot.md, doc/driver.md).
     - ``drain_efficiency_0v8`` at every corner (38.6% at slow_hot, amp bench with the drawn switch and bank). The amp bench prints the choke, series-branch and drain-node losses (``loss_choke_mw``, ``loss_series_mw``, ``loss_drain_node_mw``). The switch and bank are not split in the bench, because extraction renames their devices. Project row ``driver_fall`` (at most 150 ps). ``driver_rise`` is pending at slow_hot (181 ps), traded for the fall.
   * - Driver takes 64% of the DC power (review of the first circuit, case 2)
     - 24.6 of 38.6 mW at typical came from vdrv, so a wider switch or faster edge had no room.
     - Serious
     - The vdrv split is recorded once (doc/driver.md). The final stage's charge per cycle equals its load's, so its shoot-through is small, and separate pre-drivers cost 2.7 to 3.9 mW without a gain. The 20 nH choke cut the drain current, so the total fell to 37.3 mW.
     - ``dc_power`` at typical (37.3 mW in the four-corner amp run).
   * - Detector samples after turn-on (review of the first circuit, case 3)
     - The loop ended above the zero crossing of the code sweep at typical.
     - Moderate
     - The divider error was separated first (``detector_divider`` bench). Changing the strobe lead by 30 ps each way was tried: a later strobe sent the loop to code 0 at typical and slow_hot, because a late sample sees the drain rise again once the switch conducts. The detector's own sampling delay spreads over 41 ps across the corners (detector_timing), so no single lead puts the sample 0 to 10 ps before turn-on at every corner, and the lead was left as it was. The amp bench prints ``sample_lead_ps``, which is ill-defined where the drain is flat near turn-on.
     - ``turn_on_voltage`` at every corner (0.09 to 0.20 of vdd, extracted detector). At fast_cold the loop rails to code 0, where the drain at turn-on is still -78 mV, because the lowest codes sit on the body diode. Open in ``signoff/pending`` as ``sample_timing``.
   * - Offset bench read an unsettled divider (review of the first circuit, case 4)
     - The held difference drifted over ten carrier cycles where the bench read it, and the divider was decompensated as loaded.
     - Serious
     - The offset bench starts each bisection step from the settled state of the previous one. Divider units are 2 x 16 um. In the drawn cell the taps' own wiring completes the bottom leg, so the trims are gone and the top leg is 8.12 um. A split by device group at typical shows the StrongARM's length mismatch dominates (doc/detector.md, doc/failures/detector_offset.md).
     - ``detector_offset_sigma`` on the extracted detector (23.1 mV at typical, 31.3 mV at fast_cold, 42.7 mV at slow_hot and no decision at slow_cold, pending) and project row ``detector_divider_error`` (pending at slow_hot, slow_cold and fast_cold).
   * - Size notes describe other devices (review of the first circuit, case 5)
     - The driver's and buffer's notes gave sizes that were not drawn, and the detector's notes gave old apertures.
     - Moderate
     - Every note in the driver, buffer, bank and detector schematics was rewritten for the sizes as they stand, and doc/detector.md gives the present apertures.
     - Read of each schematic after the last resize. No automatic check.
   * - Bank units share one mismatch draw (review of the first circuit, case 6)
     - XCB1 to XCB4 used m=2 to m=16.
     - Minor
     - Every unit is its own instance, as in the drawn array.
     - Bank LVS in ``signoff/dialtune_bank.toml``. The mismatch run of the bank is not made.
   * - No zero crossing with slow transistors and fast passives (found here)
     - ss, 105 C, 0.7 V with bcs resistors and capacitors: the drain at turn-on stays above 329 mV at every code, so the loop cannot reach zero voltage.
     - Serious
     - Open. Scratch runs point at the series capacitor at bcs (a larger Cs brings a crossing back). With the 63/23 um buffer the duty there is 51.8% instead of 47.8%, and the drain at turn-on is still 0.34 of vdd at code 0.
     - Code sweep at ``slow_bcs`` (doc/code_sweep.md, doc/crossings.md). Open in ``signoff/pending``.
   * - Drawn detector unbalanced and decompensated (found here)
     - The first drawing read 1 at both signs at every corner, because held and holdr saw different wiring, and its taps carried 23 fF each to vss, so the divider read +69 mV at the drain at typical.
     - Serious
     - Every signal track runs between supply tracks with mirrored links, and the 8.12 um top leg replaces the bottom trims (doc/detector_layout.md). At slow_hot and slow_cold the latch still gives no decision for 20 mV at the drain (doc/failures/detector_slow_decision.md, six attempts).
     - ``detector_divider`` and ``detector_polarity`` on the extracted cell at every corner, and the amp rows at every corner. The polarity and decision-setup rows are open in ``signoff/pending`` at the slow corners.
   * - Logic misses setup at the carrier clock (found here)
     - With a combinational tick decode in front of the search enable, the routed logic had -0.30 ns of setup slack in the kit's slow Liberty with a 5% derate.
     - Serious
     - The tick is decoded two carrier cycles early and registered as one strobe for each phase bit of a one-hot phase register, with the same code sequence and ``done`` timing (doc/logic.md, doc/failures/logic_setup_slow.md).
     - ``logic_flow`` (+0.184 ns setup, +0.116 ns hold), ``logic_bench``, ``logic_reset`` and ``cal_smoke`` on the changed RTL.
   * - Crossed hold switches are not caught (found here)
     - The planted fault crossing the detector's hold switches makes the amp bench's sampling-instant measure fail, which is an error and no catch, and the polarity rows that would catch it are open at the slow corners.
     - Moderate
     - Fixed with the amp post that measures each figure on its own (finding below). With the crossed switches the loop runs to the wrong end and ``turn_on_voltage`` reads 0.47 to 0.54 of vdd at the four corners, so the fault is caught.
     - ``signoff/dialtune.toml`` faults (``detector_hold_crossed`` on ``turn_on_voltage``), clean-clone ``.ci/run`` of this change.
   * - Model's code differs from the transistor loop's (found here)
     - The model decides on the drain at the gate's threshold crossing against the offset bench's trip, and finds code 18 at typical and 22 at slow_hot, while the amp bench's loop ends at 14 and 15, while the drawn detector samples 7 to 71 ps after turn-on over the corners (amp bench).
     - Moderate
     - Open. The model's records show the trend of the code with supply and temperature, and doc/model.md says so. Output power at the model's code agrees within 0.22 dB.
     - ``model`` bench at typical and slow_hot (``pout_error_db``, ``amp_turn_on_mv``). A model of the detector's sampling instant is not built yet.
   * - Switch with half its fingers connected (found here)
     - The planted fault that leaves the Via2 rows off half of the switch's drain strips gives 6.7 ohm at slow_hot, and the amplifier still calibrates, at 3.3 dBm.
     - Serious
     - The project row ``model_worst_pout`` holds the model's worst output power over 0.7 to 0.9 V and -40 to 105 C to at least 4 dBm at typical and slow_hot (doc/model.md).
     - ``signoff/dialtune.toml`` faults (``switch_half_fingers``) and the ``model`` bench.
   * - Loop does not find the zero-voltage code at fast_cold (review of the drawn core)
     - fast_cold amp run: all five decisions 1, code 16 to 0, while the sweep crosses between 12 and 13. The hold opens after the switch begins to conduct (effective sample 18, 30, 7 and 71 ps after turn-on at the four corners).
     - Serious
     - Open. The redesigned detector opens the hold on a replica of the switch's turn-on (doc/detector.md, Redesign), but its lead still spreads over 24 to 41 ps in four attempts (doc/failures/sample_lead_spread.md).
     - Planned: a ``detector_timing`` lead row (0 to 20 ps) and a 60 mV turn-on row at every corner. Not made yet in the main line.
   * - Loop lands two to three codes low at typical and slow_cold (review of the drawn core)
     - Typical ends at code 14 (-90 mV) against a crossing at 16 to 17, slow_cold at 15 (-141 mV) against 18, and the slow_cold latch does not resolve -18 mV inside its window.
     - Serious
     - Open, with the finding above. The redesign gives the latch several carrier cycles and places its trip above zero with a reference from vlog.
     - Planned: the 60 mV row and a loop mismatch run at the corner with the least margin. Not made yet.
   * - Latch decides every carrier cycle though the logic uses one decision in sixteen (review of the drawn core)
     - Every earlier attempt traded offset for speed inside the 546 ps window, and the divider error comes from the input pair changing state on the tracking hold node.
     - Serious
     - Partly done. The logic gives the detector a four-cycle ``sample`` once per tick (doc/logic.md). A second-hold detector with an always-on preamplifier and a StrongARM that evaluates once per tick is drawn, DRC clean and LVS matched, but its extracted cell does not evaluate at slow_hot and slow_cold, so it is kept as a patch (doc/failures/detector_second_hold.md).
     - ``logic_bench`` (135 cases with the ``sample`` checks), ``logic_reset``, ``logic_flow`` and ``cal_smoke``. The detector rows stay pending.
   * - One failed measure takes every figure of the amp bench with it (review of the drawn core)
     - With the crossed hold switches the amp post stopped on the sampling-instant measure, so ``turn_on_voltage`` had no value and the fault was not caught.
     - Moderate
     - The amp post measures each figure on its own and prints the reason for any it leaves out (``dialtune.bench.measure_each``). The crossed-hold fault now fails ``turn_on_voltage`` (0.47 to 0.54 of vdd at the four corners).
     - ``tests/test_post.py`` and the ``detector_hold_crossed`` fault in ``signoff/dialtune.toml``, caught in the clean-clone ``.ci/run`` of this change.
   * - A 0 to 20 ps lead uses up the 60 mV row before offset is counted (review of the re-plan)
     - The drain still falls at about 4 mV/ps at turn-on, so a sample t ps early reads 4t mV high, and the search ends up to one step low in the same direction: -115 mV at typical with a 20 ps lead and a trip at zero.
     - Serious
     - Open. The redesign places the trip above zero with a divider reference from vlog, but its lead spread is still 24 ps or more, five times the 5 ps that the budget needs.
     - Not made yet (the 60 mV row).
   * - A passive second hold remembers the previous trial (review of the re-plan)
     - Without a clear, a share of the last trial stays on the second hold, and at fast_cold a +92 mV trial followed by -78 mV reads positive, so the search ends at code 7.
     - Serious
     - In the second-hold detector held2 and holdr2 are cleared to vss for the first carrier cycle of ``sample``, before four transfer cycles. ``detector_polarity`` steps the drain +200 mV to -20 mV and -200 mV to +20 mV, and read 0 and 1 at typical and slow_cold on the first schematic of the cell.
     - ``detector_polarity`` rows ``detector_memory_after_high`` and ``detector_memory_after_low`` in the patch of doc/failures/detector_second_hold.md. Not in the main line yet.
   * - A logic output cannot place the hold inside the 546 ps hold phase (review of the re-plan)
     - ``clk`` rises 180 to 530 ps after the strobe falls and the kit's flops add 0.13 to 0.43 ns, so a logic output lands anywhere in a 650 ps span.
     - Serious
     - The logic's ``sample`` only enables the detector's window, and the redesigned detector takes it on its own clkin edge. The routed logic gives 0.797 ns (slow) and 0.296 ns (fast) from ``clk`` to ``sample`` (``logic_flow``). Drawn, the redesign's vlog clock was slow enough that the window ran past the strobe's rise at the slow corners.
     - ``logic_flow`` prints ``sample_c2q_slow_ns`` and ``sample_c2q_fast_ns`` (0.808 and 0.299 ns now). The second-hold detector retimes ``sample`` on ``clk`` and ``detector_window`` printed about 286 ps of setup and 300 ps of hold at every corner (schematic). Not in the main line yet.
   * - The redesigned detector was built, drawn and then lost (review at 9446645)
     - The prototype was kept out of main because it broke locked rows, and nothing of it remained but notes.
     - Serious
     - The second-hold detector of this step is kept in the main line as a patch with its netlist, beside its failure note (doc/failures/detector_second_hold.md), and ``git apply`` restores it.
     - ``git apply --check`` of the patch on this commit. The cell itself is not in the amplifier.
   * - The drawn vlog clock ran the transfer window past the strobe's rise (review at 9446645)
     - Extracted, clkin rose 262 ps (typical) and 447 ps (slow_hot) after the strobe fell, and every decision read 1 at the slow corners.
     - Serious
     - The window is now made in the vdrv domain as the NOR of the strobe and strobe_early (the driver's replica stage), and the logic's ``sample`` only enables the transfer. A first window from a delayed strobe never opened at slow_hot (doc/failures/detector_window_runt.md).
     - ``detector_window`` (real buffer, driver and switch): with 4 um NMOS in the NOR it opened 26 to 84 ps after the first hold and closed 4 (fast_cold) to 63 ps before it tracks again, schematic at the four corners. With the kept 8 um NMOS only fast_cold was rerun: 30 and 47 ps. Not run on the extracted cell, not in the main line yet.
   * - The prototype's offset was ten times its input pair's (review at 9446645)
     - Two mismatch samples at typical read -136 and -208 mV against +87 mV without mismatch.
     - Serious
     - Split by device group: a StrongARM straight on the floating second hold bootstrapped held2 by 0.3 to 0.6 V, and the switch group gave 18 mV and the latch group 15 mV of sigma. An always-on preamplifier now keeps the pair's source still, held2 has 48 fF and four transfer windows.
     - ``detector_offset``, 12 samples at typical on the schematic: 20.9 mV sigma. The 30-sample row on the extracted cell at four corners is not made yet (doc/failures/detector_second_hold.md).
   * - A replica of the driver does not copy the loaded switch gate over the corners (review at 9446645)
     - The replica strobe's lead spread over 24 to 41 ps in four attempts.
     - Serious
     - This step keeps today's strobe. Two ways stay open for the instant: the replica with its gate loaded like the switch gate, or a hold frozen by a PMOS on the switch gate (architecture, Sampling instant).
     - ``sample_timing`` stays in ``signoff/pending``. Not made yet.
   * - The sample pulses are judged inside the deck only (review at 9446645)
     - No row read ``cal_smoke.sample_pulses``.
     - Minor
     - Project row ``logic_sample_pulses`` holds it at 9.
     - ``cal_smoke``, typical, in every sign-off run.
   * - A hold frozen on the switch gate, read by today's latch, reads the tap at the top switch's opening (review at 9446645, plan)
     - The top reads k v0 + (1 - k) v1 with k = a^2/((a + p)(a + q)): 0.63 at best with 48 fF, 0.14 to 0.22 with a bottom switch sized for a 5 ps lag.
     - Serious
     - Plan finding, open. The frozen node must be the one read, through a level shift or the second hold.
     - Not made yet (the instant is not built).
   * - A bottom PMOS fast enough for the lag carries as much capacitance as the hold capacitor (review at 9446645, plan)
     - Unless it is lv at minimum length, the drain-to-latch gain falls to a fraction and today's latch gives 125 to 200 mV of offset at the drain.
     - Serious
     - Plan finding, open. Its share enters the offset budget of the frozen-hold way.
     - Not made yet.
   * - Its bias V_b cannot settle before the search (review at 9446645, plan)
     - At 5 uA into the 15 pF that the per-edge kick needs, V_b takes microseconds against a 160 ns search.
     - Serious
     - Plan finding, open. V_b needs 100 to 250 uA and a few pF.
     - Not made yet.
   * - Conduction duty drifts with mismatch at slow_hot (found here)
     - 4 of 12 samples ended at codes 0 to 7, down to 1.48 dBm.
     - Serious
     - 63/23 um buffer, duty sigma 3.75 to 0.85 points (doc/failures/duty_mismatch_slow_hot.md).
     - ``pout_mismatch_slow_hot``, ``drain_efficiency_mismatch_slow_hot``, 8 samples.
