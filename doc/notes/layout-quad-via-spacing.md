# core layout: quad vias too close to the gate contacts

## Failure

The first whole core failed DRC with 4 M2.b errors (Metal2 space 0.21 µm) at the strip ends of
quad_out, and LVS found 31 NMOS in the layout against 27 and left a and b unmatched. A first change
gave 16 M2.b errors, in both quads. The runs were `signoff run signoff/core.toml --only drc,lvs`
on the working tree after commit d02bab8.

## Cause

The a and b lines of a quad sat 2 µm from the row centre and the dummy lines 4 µm. In quad_out,
which is 4 µm wide, 2 µm is the very end of a strip, so the 0.4 µm Metal2 via pads came 0.1 µm
beside the generator's gate contact pads, and the dummy lines missed the strips altogether and
left the four dummies of quad_out open. The first change put the lines 0.25 µm inside the strip
ends, which moved the same spacing error to both quads.

## Fix

The lines now sit half the width less 0.6 µm from the row centre, and the inner lines a third of
that, so every via pad keeps at least 0.4 µm from the gate contacts. DRC passed.
