# Co-simulated logic stops after a DC sweep

The amp bench first swept a second switch's gate with `dc` to find the threshold, and then ran the transient. The transient then failed with "This VVP simulation has already run and can not be reused", and d_cosim reported no inputs or outputs.

## Cause

ngspice starts the Icarus simulation for the first analysis, and a vvp simulation can't be restarted for a second one in the same deck.

## Fix

The threshold switch stays in the same transient with its gate ramped from 0 to 1.5 V over the 240 ns run. At that rate its gate charging current is below 1% of the 100 nA per square criterion. The code-sweep bench has no logic, so it keeps the `dc` sweep.
