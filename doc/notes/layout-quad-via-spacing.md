# core layout: quad vias too close to the gate contacts

## Failure

The first whole core failed DRC with 4, and after a first change 16, M2.b errors (Metal2 space
0.21 µm) at the ends of the quad strips. LVS found 31 NMOS in the layout against 27 and left a
and b unmatched. The runs were
`signoff run signoff/core.toml --only drc,lvs` on the working tree after commit d02bab8.

## Cause

The a, b and y lines of a quad sat a fixed 2 µm from the row centre. In quad_in (10.2 µm wide)
their 0.4 µm Metal2 via pads reached the strip ends, 0.1 µm beside the generator's gate contact
pads. In quad_out (4 µm wide) the same lines, the dummy lines among them, fell outside the strips
altogether, so their vias landed on nothing and the four dummies of quad_out stayed open.

## Fix

The lines now sit within the strips by a margin that follows the width (half the width less
0.6 µm, and a third of that for the inner lines). DRC passed.
