# Junction areas dropped from the driver and buffer netlists

After a round of resizing, the driver and buffer netlists carried no as, ad, ps or pd. The buffer start-up bench showed it, because the netlist lines were shorter than the schematic's.

## Cause

The resizing edit matched the first `as=` it found, which was inside the per-instance `format` string, and cut the string before its closing quote. xschem then ignored the broken format and used the symbol's default, which has no junction terms.

## Fix

The format strings were restored, and each edit is now followed by a look at the built netlist for `as=` on every MOS.
