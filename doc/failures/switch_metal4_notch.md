# Metal4 notches at the foot of the source stripes

The first stacked substrate tie of the switch gave three M4.b errors (Metal4 space or notch 0.21 um), one at the foot of each gap between the four source stripes.

## Cause

The Via3 of the tie paints Metal4 across the stripe gaps from y = -0.25 um, while the vss bar ended at -0.30 um and the stripes began there. That left a notch 0.05 um tall in each gap.

## Fix

The vss bar now reaches up to the top of the tie (y = 0.30 um) and the stripes start there, so the tie lies wholly inside the bar.
