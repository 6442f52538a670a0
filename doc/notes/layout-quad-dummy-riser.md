# core layout: dummy gate risers shorted a and b to vss

## Failure

With the quad lines moved inside the strips, LVS of the core reported a and b as unmatched and
vss carrying 8 extra source and drain terminals and 2 PMOS gates. The run was `signoff run
signoff/core.toml --only drc,lvs` on the working tree after commit d02bab8.

## Cause

Each dummy's gate rises on Metal3 from the dummy's vss line to its gate contact. The a line of the
top row now ran between those two heights, so it crossed the riser of the east dummy on the same
layer and joined a to vss, and b in the bottom row likewise.

## Fix

The dummy lines take the outermost places in each row (top row highest, bottom row lowest), so no
other line crosses a riser. LVS then matched with DRC clean.
