# Calibration logic missed setup at the slow corner

The first pass of `dialtune_cal` through the OpenROAD flow (slow and fast Liberty, 5% derate, 1.093 ns clock) routed cleanly but ended with -0.30 ns of setup slack at the slow corner, on 14 endpoints. Hold was met.

## Cause

The tick was the divider decoded combinationally (`divider == 15`), and the search registers were behind it with a second decode of the idle count and of a non-zero trial bit. At 1.08 V and 125 C a reset flip-flop takes about 0.35 ns from clock to output and needs 0.18 ns of setup, so the 1.04 ns left after the derate holds only two or three gates. The worst path ran from `divider[0]` through the tick decode, the enable buffer and the next-state logic into `done`.

## Attempts

- Registering the tick one carrier cycle early left the idle and trial decode (an `and4` of 0.41 ns) in front of every search register, and the slack was -0.14 ns.
- A one-hot phase register behind a single registered tick removed the decode. The tick then drove 15 enables through a buffer and a `mux2`, and the slack was +0.04 ns with a setup repair margin of 20 ps and +0.0004 ns with 100 ps.

## Fix

The tick is decoded two carrier cycles early (`tick_ahead`) and registered as one strobe for each phase bit (`advance`), so every phase and code register has one or two gates between its own strobe and its input, and no shared enable with a large fanout. The setup slack at the slow corner is +0.184 ns, and the worst path is now the divider's own increment (logic_flow bench, flow run of the final RTL).

The code sequence and the timing of `done` are unchanged. The logic bench passes as before, the cal_smoke bench gives code 22 with done at 166.88 ns as with the old RTL, and a lockstep simulation of the old and new RTL in Icarus over 200,000 carrier cycles with random decisions and resets found no differing output at any clock edge (run once, not kept as a test).
