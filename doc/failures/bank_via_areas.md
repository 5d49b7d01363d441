# Bank layout wrote no via cuts

The first bank script ran without error, but Magic reported 144 feedback entries while writing the GDS. Every entry sat on a via drawn at exactly the cut size (0.19 um, and 0.42 um for TopVia1).

## Cause

In the kit's Magic technology a via type is painted as its whole landing area. The GDS writer places cuts of 0.19 um inside a border of 0.005 um (Via1 to Via4), 0.42 um inside 0.1 um (TopVia1) and 0.9 um inside 0.5 um (TopVia2), so an area of the cut size leaves no room for a cut, and the writer reports a feedback entry in its place.

## Fix

The script paints Via1 to Via4 as areas of at least 0.2 um and TopVia1 as 0.62 um squares, with the metals around them sized from those areas. A run of the script inside a Magic session that prints `feedback count` now shows none, and the kit's KLayout deck in `signoff run signoff/dialtune_bank.toml` finds no error.
