# Capacitor bank

The bank completes the class E shunt capacitance at the switch drain. A fixed cap_cmim sets code 0, and five binary branches add to it, each a group of identical cap_cmim units in series with an sg13_hv NMOS switch to vss. Branch k holds 2^k units and a switch of 2^k fingers, so every branch has the same Ron C. When a branch is off, its units see the switch's drain junction in series, so an off unit still leaves part of its capacitance on the drain (about 9 fF of 60.5 fF at typical, from the average step below). The step of one code is the difference between an on and an off unit.

Each code bit enters on vlog and passes two vlog inverters (`off`, `on`), a cross-coupled sg13_hv level shifter to vdrv (`shift`, `shift_n`) and an sg13_hv gate inverter on vdrv. A code bit at 1 drives the switch gate to vdrv and turns its branch on. The code holds still during a decision tick, so the gate inverters only need to charge the largest switch gate (1.6 pF) well inside one 17.5 ns tick.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| drain | inout | -0.7 to 3.6 V | switch drain, top plates of the units and of the fixed capacitor |
| code4 to code0 | in | vlog | bank code, 1 adds the branch |
| vdrv | supply | 1.8 to 2.2 V | level shifters and gate inverters |
| vlog | supply | 1.08 to 1.32 V | input inverters |
| vss | supply | 0 V | switch sources, substrate, dummies, bottom plate of the fixed capacitor |

## Sizes

| Devices | Size | Reason |
|---|---|---|
| CB0, CB1_0 to CB4_15 (cap_cmim) | 31 units of 6.3 x 6.3 um, 60.5 fF each | one unit is one step, and a repeated unit keeps the binary ratio and the edge capacitance in proportion |
| C0 (cap_cmim) | 24.4 x 24.4 um, 0.90 pF | with the off branches and the switch output capacitance, code 0 sits near 2.5 pF of shunt C |
| MS0 to MS4 (sg13_hv_nmos) | 1, 2, 4, 8, 16 fingers of 22 um, L 0.45 um | 22 um a unit gives every branch the same Ron C, and the off junction sets what an off unit leaves |
| MPA, MNA, MPB, MNB (sg13_lv) | 1 and 0.5 um, L 0.13 um | drive only the level shifter inputs |
| MNL, MNM (sg13_hv_nmos) | 4 um, L 0.45 um | overcome the pull-ups with 1.08 V of vlog against 2.2 V of vdrv at -40 C |
| MPL, MPM (sg13_hv_pmos) | 1 um, L 1 um | weak pull-ups for the level shifter |
| MPG, MNG (sg13_hv) | 8 and 4 um, L 0.45 um | charge the MSB gate in about 2 ns |

Each unit of the binary branches is its own instance in the schematic, as in the layout, so it draws its own mismatch. We keep the fixed capacitor as one device, because 15 units would carry 1.2% more edge capacitance than the 24.4 um square.

## Layout

`layout/dialtune_bank.tcl` draws the cell in Magic from the kit's generators. It is 128.1 x 142.5 um (18,254 um2). From the bottom up it holds the code slices, the switch row, the bottom plate buses, the unit array and the drain strap, with the fixed capacitor to the right of the array.

We place the units in an array of 10 by 6 at a pitch of 9 um, with a core of 8 by 4 inside a ring of 28 dummies. Columns 3 and 4 sit 4.6 um further apart, and the bottom plates of those two columns reach metal4 tracks in the channel between them. The groups are placed as follows (rows 0 to 3 from the bottom):

| Core column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Units | B4 | B3 | B4 | B2 B1 B0 B2 | B2 dummy B1 B2 | B4 | B3 | B4 |

- The centroids of B4, B3, B2 and B1 fall on the array centre. B0, a single unit, is half a pitch off in each direction.
- The 32nd core place is a dummy, so each active unit has active or dummy neighbours on all sides.
- In the pure columns the Metal5 bottom plates are joined inside the column, and one metal4 exit per column runs down under the dummy row to the metal3 buses.
- Each dummy has its top and bottom plate shorted through a TopVia1 in a tab. The ring dummies join a Metal5 vss ring, and the inner dummy joins a vss track that ends on the ring. LVS drops the dummies as shorted devices.
- Each active unit rises through TopVia2 to a 5.9 um TopMetal2 bar over its column. The bars end in a 10 um TopMetal2 strap above the array, which also covers the fixed capacitor and carries the drain port.

The switches sit in one row under the buses. MS4 is under the left B4 and B3 columns, MS3 under the right ones, and MS0 to MS2 under columns 3 and 4, next to the channel that brings their groups down. Each switch has its sources on the even strips, joined on a Metal2 plate down to a substrate tap strip, and its drains on the odd strips, joined on a Metal2 bar at the top. Tap strips run under and over the switch row, so no NMOS diffusion is more than 12 um from a tap.

The five code slices are identical, 16.2 um wide, and placed in the order of the switches above them (bits 4, 1, 0, 2, 3). In each slice the NMOS sit over a vss rail with a tap strip, and the PMOS sit in two n-wells with their own taps, one on vlog for the input inverters and one on vdrv for the level shifter and gate inverter, 1.9 um apart. The slice nets run on metal3 tracks between the NMOS and PMOS gates. Each code input leaves the slice on metal4 at the bottom, and each switch gate leaves on metal4 at the top and reaches its switch through a metal3 jog. A metal4 spine at the left edge joins the slice rail, both tap strips of the switch row and the Metal5 vss ring, so vss is one wired net.

Ports are labelled in the top cell on these layers: drain on TopMetal2, code4 to code0 on metal4, vlog and vdrv on metal3, vss on metal1.

`signoff run signoff/dialtune_bank.toml` gives zero errors from the kit's KLayout deck and an LVS match of 87 devices and 9 ports. The kit's maximal KLayout deck, run once outside signoff on the same GDS, reports no error either. Magic's own full DRC still reports MIM.e (TopMetal1 near the MIM) at the 29 dummy ties, where a TopMetal1 tab leaves the top plate. Both KLayout decks accept these tabs. Density and antenna rules were not run.

## Measured

We measure the bank with the `bank_step` testbench, which holds the drain at vdd, drives each code pin from vlog or ground through 1 kohm and reads the drain admittance at 915 MHz. The extracted rows are from `signoff run signoff/dialtune_bank.toml` (capacitance only, no wire resistance). The schematic rows are from `signoff sim signoff/dialtune_bank.toml bank_step --schematic` at each corner.

| Corner | Netlist | Code 0 (pF) | Code 15 (pF) | Code 16 (pF) | Code 31 (pF) | Step 15 to 16 (fF) | Average step (fF) | Q at code 31 | Q of the switched part |
|---|---|---|---|---|---|---|---|---|---|
| typical | extracted | 1.266 | 2.030 | 2.089 | 2.834 | 59.3 | 50.6 | 45.8 | 31.6 |
| slow_hot | extracted | 1.365 | 2.210 | 2.276 | 3.103 | 65.6 | 56.1 | 25.6 | 15.8 |
| slow_cold | extracted | 1.362 | 2.212 | 2.277 | 3.107 | 64.9 | 56.3 | 44.0 | 30.0 |
| fast_cold | extracted | 1.169 | 1.849 | 1.900 | 2.562 | 51.6 | 44.9 | 77.9 | 64.3 |
| typical | schematic | 1.162 | 1.933 | 2.000 | 2.771 | 67.3 | 51.9 | 45.8 | 40.3 |
| slow_hot | schematic | 1.257 | 2.112 | 2.186 | 3.040 | 73.8 | 57.5 | 25.6 | 18.3 |
| slow_cold | schematic | 1.256 | 2.114 | 2.187 | 3.044 | 73.0 | 57.7 | 44.0 | 36.8 |
| fast_cold | schematic | 1.068 | 1.754 | 1.813 | 2.499 | 59.3 | 46.1 | 77.9 | 104.4 |

The sign-off row holds the step from code 15 to 16 between 25 and 80 fF at every corner. The lower limit keeps the MSB change at about half an average step or more, so the search stays monotonic. The upper limit is 56 mV at turn-on at 0.7 V/pF, which the turn-on error budget still absorbs.

The step at mid code is larger than the average step because each off unit keeps part of its capacitance, and the LSB switches, with fewer shared strips, have more drain junction per unit than the MSB switch. Extraction adds about 0.1 pF at code 0. Of that, 42 fF is drain wiring to vss, and the rest comes from the bottom plate wiring (57 fF to vss on the MSB bus and exits alone), which adds to the off switches' junctions and so raises what the off units leave. The same wiring brings the mid-code step down by 8 fF at typical. Q at code 31 is that of the whole drain admittance, fixed capacitor included. The Q of the switched part is taken from the admittance that code 31 adds to code 0, and it is the figure to hold against the branch Q of at least 30 that the output power budget assumes (dialtune architecture, Budgets). It falls to 15.8 at slow_hot (extracted), because the switches' on-resistance rises at ss and 105 C, so the bank's loss at that corner is about twice the budget's. Both figures include only the devices and the kit's MIM series resistance, since the wires were extracted without resistance.

## In the amplifier

With the `layout` key on the bank in `signoff/dialtune.toml`, the amp testbench simulates the extracted bank and the other blocks as schematics. One run each (`signoff sim signoff/dialtune.toml amp --corner typical --samples 0 --at vdd=0.8 -j 1`, the second with `--schematic`):

| Bank netlist | pout_dbm | eff_pct | code | von_ratio | cal_cycles | User CPU time |
|---|---|---|---|---|---|---|
| extracted | 7.76 | 43.0 | 15 | 0.105 | 10 | 88 s |
| schematic | 7.75 | 43.0 | 17 | 0.131 | 10 | 76 s |

The loop calibrates two codes lower with the extracted bank, which matches the 0.1 pF that extraction adds at the drain. The CPU time is that of the whole `signoff sim` command, measured with `/usr/bin/time`. The other corners and the mismatch run of the amp testbench were not run with the extracted bank.

## Not covered

- Mismatch of the bank was not simulated, so the measured steps are nominal.
- Wire resistance was not extracted, so the branch Q and the loss of the buses are not checked. The MSB bus is 4 um of metal3 over about 70 um.
- No rule checks the current density of the drain strap or the buses.
