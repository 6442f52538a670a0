# core layout: west dummies of the quad left open

## Failure

LVS of quad_in alone found 6 sg13_hv_nmos in the layout against 4 in the schematic, with an
unmatched gate net and two unmatched source and drain nets at the west end of the quad. The run
was the same quad-only configuration as in the note on the tap-ring oxide.

## Cause

Each dummy's Metal3 line ran from its outer strip to the ring. On the east side that span covers
the inner strip too, but on the west side the line started at the outer strip and went further
west, so the inner strip and the gate riser of both west dummies stayed unconnected. Dummies that
are not tied on every terminal are not dropped by LVS.

## Fix

The line now runs from the inner strip to the ring on both sides. LVS of the quad then matched.
