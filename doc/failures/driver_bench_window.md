# Driver duty tuned on an unsettled record

The driver bench first ran 40 ns from the DC operating point and took its figures over the last 32 carrier cycles, from 5 ns. Its duty read 49.5% while the amp bench, after the supply ramp, read 64% with the same cells.

## Cause

The window started before the buffer's bias had settled. Both benches reach the same periodic state (their waveforms agree to 10 mV once settled), but the short bench was averaging the start-up.

## Fix

The driver bench now runs 70 ns, so its window starts after 35 ns, well past the buffer's settling time of about 15 ns at typical (buffer_startup bench).
