# core layout: input pair dummies pulled a and b apart

## Failure

With a dummy finger at each end of the input pair, extraction gave 147.7 fF on a against
142.4 fF on b, with 73.6 fF from a to tail against 67.4 fF from b. At commit 269d7d0 the two were
137.6 fF and 139.8 fF. The run was `signoff extract signoff/core.toml core --to build/lay_ext` on
the working tree after commit 269d7d0, with the dummies and the mirror rows in place.

## Cause

The dummy gates are on tail, so tail became a gate net of the row and took the first Metal3 line
above the fingers. The a line, which had been first, moved up beside it, and only a ran along a
tail line over the whole row.

## Fix

A dummy whose terminals are all on the net of its ring has its gate raised on Metal2 to the top
of the ring, and takes no gate line. The a and b lines are where they were, and extraction gave
137.6 fF and 139.5 fF.
