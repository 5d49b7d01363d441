# Thick oxide ring under TGO.f

Once the guard ring of the switch was moved 3 um out from the poly rows, the kit's DRC deck reported one TGO.f error (ThickGateOx width at least 0.86 um) along the top of the ring.

## Cause

Magic writes ThickGateOx by growing the hv diffusions and bridging gaps of up to 0.86 um. The new gap between the device and the ring is wider than that, so the oxide over the ring became a separate ring 0.84 to 0.86 um wide, with holes over the gate straps.

## Fix

The script sets a `MASKHINTS_THKOX` property on the top cell covering the whole guard ring, so the oxide is one plate from the ring's outer edge inward. The oxide over the gate straps is harmless, because they lie on field oxide.
