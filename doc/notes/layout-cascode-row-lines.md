# core layout: ABBA cascode rows loaded outm and pp

## Failure

The first ABBA rows of the NMOS and PMOS cascodes gave 122.3 fF on outm against 98.7 fF on outp,
and 100.0 fF on pp against 87.0 fF on pm, with 33.4 fF from pp to pm. At commit 269d7d0 the outputs
differed by 9.3 fF and pp and pm by 4.3 fF. The run was `signoff extract signoff/core.toml core
--to build/lay_ext` on the working tree after commit 269d7d0.

## Cause

The strip lines took their places in the order the nets first appear, which for units on outp,
outm, outm, outp is outp, source p, outm, source m. outm then ran between the two source lines
and outp next to the array. Each PMOS well had a Metal3 line of its own
above the gate line, pp next to the gate and pm above it, side by side along the whole row.

## Fix

The strip lines of both rows are ordered source p, outp, outm, source m, so outp and outm each
have their partner on one side and a source line on the other. The wells are tied to the pp and pm
strip lines at their rings, so the two body lines are gone. Extraction then gave 112.2 fF and
121.3 fF on the outputs (9.1 fF apart, as before) and 69.2 fF and 70.6 fF on pp and pm.
