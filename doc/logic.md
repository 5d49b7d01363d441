# Calibration logic

`dialtune_cal` sets the bank code by a 5-bit successive-approximation search on the detector's decisions. It runs on the carrier at vlog level (`clk`, period 1.0929 ns) and takes one step per tick of the carrier divided by 16. After reset release it waits 3 ticks for the buffer and the network to settle, then tests bits 4 to 0 on ticks 4 to 8, and raises `done` on tick 9. A decision of 1 means too much shunt capacitance, so the bit under test is cleared. The next lower bit is set on the same tick. In every tick up to `done` the logic also raises `sample` for four carrier cycles, which enables the detector's transfer and evaluation.

| Port | Direction | Function |
|---|---|---|
| clk | in | carrier at vlog level |
| rst_n | in | asynchronous reset, active low. Each release starts a new search |
| decision | in | held detector decision, 1 when the drain was above ground at the sample |
| code[4:0] | out | bank code, 10000 in reset |
| done | out | search finished, code frozen until the next reset |
| sample | out | detector transfer enable, high for four carrier cycles in each tick until `done`, 0 in reset |

## Registers

Every register has an asynchronous reset, and all are clocked by `clk`.

| Register | Bits | Reset | Function |
|---|---|---|---|
| divider | 4 | 0 | carrier count |
| tick_ahead | 1 | 0 | high while the divider is at 14 |
| advance | 10 | 0 | high while the divider is at 15, on the phase bit that the coming tick leaves |
| decision_meta, decision_sync | 2 | 0 | two-flop decision synchroniser |
| phase | 10 | bit 9 | one-hot: 3 idle ticks, trial bits 4 to 0, a last tick, done (bit 0) |
| code | 5 | 10000 | bank code |
| sample | 1 | 0 | high while the divider is at 6 to 9, in every tick before `done` |

The search registers move on the carrier edge that ends a divider count of 15, which is carrier edge 16k after release for tick k. The decision used on tick k is the one that `decision_meta` took on carrier edge 16k - 2. The code during the bit 4 test is therefore settled for 14 carrier cycles before the detector's decision is sampled, against about 5 for the network.

## Sample window

`sample` rises on carrier edge 16k + 6 after release and falls on edge 16k + 10, for k = 0 to 8. Those are the cycles in which the divider holds 6 to 9, from six edges after the edge of tick k (or after release for k = 0). In the trial ticks and the last tick that edge is the one that moved the code. There are 9 pulses from release to `done`: 3 in the idle ticks, 5 in the trial ticks and 1 in the last tick. The last one falls on edge 138, and `done` rises on edge 144 and blocks the pulse at edge 150 and every later one. In reset `sample` is 0.

`sample` is made for the redesigned detector with a second hold (doc/failures/detector_second_hold.md), which is not in the amplifier yet. That detector only enables its transfer with `sample` and retimes it on `clk`. It clears its second hold in the first cycle of `sample`, moves the first hold's sample across in the windows of the four cycles after, and evaluates from edge 16k + 11 for the rest of the tick. The samples that decide are therefore taken 7 to 10 carrier cycles after the code moved, and the decision settles about 1 ns after evaluation starts (schematic, typical), well before `decision_meta` takes it on edge 16k + 14 (divider count 14). Because the detector retimes `sample` itself, no logic is placed between the flop and the output. The detector in the amplifier today ignores `sample`.

## Timing

We decode the tick two carrier cycles ahead and register it as one strobe for each phase bit, so no search register has a decode or a shared enable in front of it. A combinational tick missed setup at the slow corner by 0.30 ns (doc/failures/logic_setup_slow.md).

The flow constraints are in `flow/dialtune_cal.sdc`:
- a 1.093 ns clock on `clk` with a derate of 0.95 early and 1.05 late;
- `sg13g2_buf_2` driving every input, 5 fF on every output (`sample` included) and an output delay of 0;
- a false path from `decision`, which enters through the synchroniser;
- a false path from `rst_n`. Release is safe in any cycle because the first edge after it moves only the divider's low bit and the synchroniser.

## Verification

The self-checking testbench (`tests/logic/dialtune_cal_tb.sv`) drives `decision` from a threshold model of the amplifier, delayed by 5 carrier cycles after each code change. Its reference search is written with arithmetic on code weights, separately from the RTL, and it predicts the code in every logic cycle. For a detector of the right sense the final code must also equal the largest code whose decision is 0.

| Case group | Cases | Stimulus |
|---|---|---|
| Thresholds | 72 | threshold -2 to 33, with the decision at the threshold code both 0 and 1 |
| Reversed detector | 8 | decision 1 below the threshold, thresholds 0 to 32 |
| Synchroniser window | 45 | the decision of each of the 5 steps inverted at -600, -300, -20, -1, 0, 1, 20, 300 and 600 ps from the edge on which `decision_meta` takes it |
| Reset during a search | 6 | reset at carrier edges 1, 40, 75, 100, 130 and 200 after release, held 0.2 to 5 ns, then a full search at a new threshold |
| Reset during a sample pulse | 4 | reset at carrier edges 6, 70 and 134 while `sample` is high, and at edge 150 where `done` blocks the pulse, then a full search at a new threshold |

Each case checks that reset acts at once (code 10000, done 0, sample 0), the code sampled in the middle of each of 24 logic cycles against the reference, `done` within 16 ticks of release at the final code, and no move of the code or `done` at any clock edge after `done` while the decision toggles every third cycle. Within 50 ps of the sampling edge either decision is a pass, and outside it the bench requires the one that was settled before the edge.

Each case also checks `sample` at every falling clock edge. It must be high after exactly carrier edges 16k + 6 to 16k + 9 of each tick k from 0 to 8 and low after every other edge, never high with `done`, and 0 throughout reset. It may move only on a rising clock edge or at reset, and a full search must give exactly 9 pulses.

The reset test (`tests/logic/dialtune_cal_reset_tb.sv`) starts each run with every register unknown and `rst_n` unknown, and releases reset four times with a random decision. Its outputs are the code, `done` and `sample`. A release falls exactly on a rising clock edge, 1 ps to either side of it, or at a seeded point of the cycle. Every output bit that is X or Z at any clock edge after the first release counts. The runner uses seeds 1 to 16 in separate simulations. Note that Icarus resolves an unknown `if` condition to its else branch, so an unreset register whose X only reaches an enable is not seen.

`tests/faults/logic_trial_clear.patch` makes the search clear the trial bit on a decision of 0.

## Results

| Figure | Value | Limit | Run |
|---|---|---|---|
| logic_bench.failures | 0 of 135 cases | at most 0 | `python3 tests/logic/run.py bench` |
| logic_reset.unknown_outputs | 0 over 64 releases | at most 0 | `python3 tests/logic/run.py reset` |
| logic_trial_clear fault | caught, 270 failed checks | caught | patch applied to a copy of `rtl` and `tests`, then `python3 tests/logic/run.py bench` |
| cal_smoke.code_ok | 1 (code 22, done at 166.9 ns with the release at 10 ns) | at least 1 | `signoff sim signoff/dialtune.toml cal_smoke` after `make logic` |
| cal_smoke.sample_pulses | 9, so sample_ok is 1 | 9 (row logic_sample_pulses) | same run, with the four-cycle `sample` |

The fault run was not made through `signoff run --only faults`. The project row `logic_sample_pulses` holds `cal_smoke.sample_pulses` at 9.

The flow figures come from one run of `python3 flow/logic_flow.py` with LOGIC_FLOW_CORES=2. It runs the stock OpenROAD flow for ihp-sg13g2 to the final report on 2 threads with CORNERS = slow fast, where slow is `sg13g2_stdcell_slow_1p08V_125C` and fast is `sg13g2_stdcell_fast_1p32V_m40C`. The slack is timed on the routed block with OpenRCX parasitics, and `flow/corner_slack.tcl` reports each corner on its own in the same session.

| Figure | slow | fast | Limit |
|---|---|---|---|
| Setup slack | +0.064 ns | +0.677 ns | at least 0 |
| Hold slack | +0.272 ns | +0.115 ns | at least 0 |
| Detailed routing violations | 0 | | at most 0 |
| Antenna violations | 0 | | counted with the routing |

Before `sample` was widened to four cycles the block had 102 cells (32 flip-flops) in 2244 um2, placed in a 115 x 115 um die at 35% utilisation, with no slew, capacitance or fanout violation. The figures above are from the rerun with the four-cycle `sample` (`make logic-flow`, 63 s of CPU time), whose cell count was not read.

`flow/corner_slack.tcl` also writes the latest and earliest data arrival at every output at each corner (`6_output_arrival.rpt`). The arrival runs from the clock edge at `clk` through the clock tree and the launching flop to the port, with the SDC's 5% derate. The script prints the latest arrival at the slow corner and the earliest at the fast corner, which bound the window that the detector sees.

| Figure | slow, latest | fast, earliest |
|---|---|---|
| sample_c2q_slow_ns, sample_c2q_fast_ns | 0.808 ns | 0.299 ns |
| code_c2q_slow_ns, code_c2q_fast_ns | 0.873 ns | 0.305 ns |

On the `sample` path the clock reaches the flop at 0.391 ns (slow) and 0.145 ns (fast), the flop adds 0.285 and 0.106 ns, and the port buffer adds 0.121 and 0.044 ns. The stock flow places a `sg13g2_buf_1` at every output port, and `sample` passes through that buffer alone after its flop.

The kit's IHP settings for the flow are in `flow/config.mk`: clock-tree clusters of at most 8 sinks, buffers every 100 um on the clock root, tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, a global-routing layer adjustment of 0.3, and fill without decap cells. The setup repair margin is 0.1 ns and the hold margin 0.05 ns.

Not run: the flow's own DRC and LVS (its `make lvs` fails as installed), KLayout DRC of the routed GDS, and a simulation of the synthesised or routed netlist.
