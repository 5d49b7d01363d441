# Turn-on voltage against code

`make sweep CORNER=name` holds the bank code at each of the 32 values with the logic removed, ramps the rails in 2 ns, runs the whole amplifier for 30 ns, and takes the drain voltage at the instant the switch gate crosses the switch threshold, averaged over the last 8 carrier cycles. It runs `signoff sim benches/crossings.toml code_sweep`, so it takes any locked corner and the crossing corners of `benches/crossings.toml`. Each corner uses its own drain supply.

The runs below were made with the drawn switch and bank (capacitance-only extraction), the buffer, driver and detector as schematics, the 20 nH choke and the bank's 9 um fixed capacitor. They used the earlier 33/11 um buffer and have not been rerun with the 63/23 um buffer. CPU time is the user time of one `make sweep`, one ngspice thread.

| | typical | slow_hot | slow_cold | fast_cold | fast_hot_low | split_fast_hot |
|---|---|---|---|---|---|---|
| Drain supply | 0.8 V | 0.7 V | 0.7 V | 0.9 V | 0.7 V | 0.9 V |
| Last code below zero | 16 | 15 | 17 | 12 | 4 | 3 |
| Zero crossings | 1 | 1 | 1 | 1 | 1 | 1 |
| Monotonic over all codes | no | no | no | no | yes | yes |
| CPU time | 382 s | 350 s | 365 s | 444 s | 371 s | 368 s |

Drain voltage at turn-on in mV:

| Code | typical | slow_hot | slow_cold | fast_cold | fast_hot_low | split_fast_hot |
|---|---|---|---|---|---|---|
| 0 | -203 | -191 | -194 | -93 | -19 | -8 |
| 1 | -211 | -198 | -204 | -100 | -17 | -7 |
| 2 | -217 | -202 | -212 | -105 | -14 | -5 |
| 3 | -220 | -204 | -218 | -106 | -9 | -1 |
| 4 | -222 | -204 | -223 | -106 | -3 | 5 |
| 5 | -220 | -202 | -225 | -102 | 5 | 13 |
| 6 | -217 | -198 | -225 | -97 | 14 | 22 |
| 7 | -212 | -192 | -224 | -89 | 24 | 32 |
| 8 | -202 | -180 | -220 | -78 | 38 | 47 |
| 9 | -190 | -165 | -213 | -63 | 52 | 61 |
| 10 | -175 | -147 | -203 | -46 | 67 | 78 |
| 11 | -159 | -128 | -191 | -29 | 80 | 93 |
| 12 | -139 | -104 | -175 | -10 | 96 | 110 |
| 13 | -115 | -77 | -155 | 13 | 113 | 129 |
| 14 | -90 | -50 | -133 | 36 | 128 | 147 |
| 15 | -64 | -22 | -108 | 59 | 144 | 164 |
| 16 | -27 | 15 | -71 | 92 | 165 | 187 |
| 17 | 6 | 48 | -37 | 119 | 183 | 208 |
| 18 | 41 | 83 | 1 | 148 | 201 | 230 |
| 19 | 72 | 113 | 34 | 173 | 217 | 248 |
| 20 | 106 | 147 | 71 | 200 | 235 | 269 |
| 21 | 140 | 181 | 108 | 227 | 253 | 291 |
| 22 | 172 | 213 | 143 | 254 | 271 | 311 |
| 23 | 202 | 242 | 176 | 278 | 286 | 330 |
| 24 | 237 | 276 | 213 | 307 | 305 | 353 |
| 25 | 269 | 308 | 249 | 334 | 323 | 374 |
| 26 | 303 | 341 | 285 | 363 | 342 | 397 |
| 27 | 331 | 369 | 315 | 387 | 357 | 416 |
| 28 | 362 | 399 | 348 | 414 | 375 | 437 |
| 29 | 392 | 428 | 364 | 440 | 392 | 458 |
| 30 | 421 | 456 | 394 | 465 | 408 | 478 |
| 31 | 446 | 481 | 421 | 487 | 423 | 496 |

There is one zero crossing inside the code range at every corner run. At the four locked corners the curve turns back by 3 to 31 mV over the lowest codes, where the drain reaches zero early and sits on the switch's body diode. That part of the range stays below zero, so it gives no false zero, but the curve is not monotonic there.

At the two fast and hot corners the crossing sits at codes 3 to 5, and the curve is shallow below it: codes 0 to 4 give -19 to -3 mV. The detector can't resolve such levels, so the loop may settle anywhere in the lowest codes there, with a turn-on voltage well inside 25% of the drain supply.

## Failures

- The passives-against-transistors crossing slow_bcs (ss at 105 C and 0.7 V, with bcs resistors and capacitors) has no zero crossing at all. Its drain at turn-on falls from 437 mV at code 0 to a minimum of 329 mV near code 15 and rises again (run with the bank's earlier 14 um fixed capacitor, 318 s of CPU). The case is in `doc/crossings.md` and open in `signoff/pending`.
- The first sweeps at slow_cold started from the operating point with the rails on, which ngspice could not find at ss and -40 C ("timestep too small"). The rails now ramp in 2 ns.
