# core bench: trim search lost its vectors

## Failure

The first run of the core bench, `signoff sim signoff/core.toml core --corner tt -j 2 --out
build/signoff/layout_core`, stopped with 'RHS "middle" invalid' and seven more errors, and gave no
err_pct.

## Cause

Vectors made with let after an analysis belong to that analysis's plot. Each op of the bisection
opens a new plot, so the step counter and the bounds made after the first op could no longer be
seen.

## Fix

Every vector of the search is made before the first analysis, so it lives in the constant plot.
The bench then ran at all three corners.
