# lsbias: cal run stopped as the x servo came into regulation

## Failure

In the sign-off run of commit 149b062 the cal bench at ss_cold, mismatch sample 2, stopped with
"timestep too small" at 12.02 µs, before en. The 32 other cal runs of that sign-off passed.

## Cause

In that sample the x servo reached regulation late, at about 11.8 µs. As the replica's output
rose to its reference, the in-regulation comparator's output cax fell by 0.6 V in five time
points and its flag okx started to rise. Both nodes carry only gate and junction capacitance, and
the step fell below ngspice's limit on that edge. The failure depends on the sample's exact
draw: the same deck with four 1 by 1 µm capacitors added (which shifts every later mismatch draw)
also passed, so the run alone cannot name the node that stopped it.

## Fix

cax, okx and their z counterparts caz, okz each have 24 fF of MIM (4 by 4 µm) to vss, the same
as the stack nodes g1 and g2. ok is a slow flag, so nothing waits on these edges. The 33 cal decks
of that sign-off (three corners, ten samples each and the nominal runs), with the four capacitors
added to their netlists in the place the schematic puts them, all ran past en to 15 µs with
ngspice directly. The later phases of those runs were not rerun.
