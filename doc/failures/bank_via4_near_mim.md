# Bank column exits too close to the MIM

The first array drew the Via4 exits of the pure columns inside the 0.6 um Metal5 margin of the lowest core unit. Magic's DRC of the top cell flagged all twelve of them as "Via4 cannot contact MiM cap bottom plate (MIM.i)". The kit's KLayout deck used by signoff has no such rule, so the sign-off DRC alone would not have shown it.

## Cause

Magic's rules keep Via4 at least 0.81 um from the MIM layer. The plate margin outside the MIM is only 0.6 um wide.

## Fix

Each pure column now has a Metal5 tab below its lowest unit, in the 1.5 um gap above the dummy row, and the Via4 sits in that tab 0.9 um from the MIM. The channel tracks of columns 3 and 4 were already reached through tabs, 1.8 um from the MIM.
