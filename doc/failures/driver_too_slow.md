# Driver chain too slow for the carrier

The first driver had a taper of 4 and PMOS twice the NMOS width in every stage. At typical the second stage output reached only 1.3 to 1.8 V and the conduction duty came out near 35%, and at slow_hot the third stage never fell, so the switch gate stayed low and the amplifier delivered nothing.

## Cause

sg13_hv devices are slow at 915 MHz. A device run at 2.0 V gate and drain (hv, L 0.45 um) gave 221 uA/um for the NMOS and 65 uA/um for the PMOS, so a 2:1 inverter pulls up at half the speed it pulls down, and a fanout of 4 leaves rising edges of 300 to 450 ps. These do not finish inside a 546 ps half period, and each stage moves the duty further.

## Fix

The front of the chain now has a fanout of about 2.2 with PMOS three times the NMOS, and the buffer inverter grew to 33/11 um. The final stage keeps a 2:1 ratio and sets the conduction duty. The driver bench reads a duty of 52% at typical and 51% at slow_hot after this change (driver bench, schematic).
