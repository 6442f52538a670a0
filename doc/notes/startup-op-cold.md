# startup bench: operating point failed at ss, -40 C

## Failure

In the sign-off run of commit c43bf50 the startup bench at ss_cold stopped before its first time
point: gmin stepping, true gmin stepping and source stepping failed, and the transient operating
point stopped with "timestep too small". tt and ff_hot ran.

## Cause

At t = 0 two of the four biasing copies had their supplies (3.0 and 3.6 V) and vcm on with en low,
so the operating point had to find a circuit that is off, where most nodes are held only by
leakage. The same deck without the four 24 fF capacitors of commit 04d0334 in lsbias converged by
source stepping (run by hand with ngspice, 3.5 min), so the capacitors' extra nodes changed the
path of the solver, not the answer: both decks that ran gave started = 1.

## Fix

Every source of the bench starts at 0 V and the two steady supplies and vcm rise in 1 µs, so the
operating point is the dead circuit. en still rises at 20 µs on a supply that has been steady for
19 µs. The deck ran through at ss_cold with started = 1 (ngspice by hand, 4.2 min, on the
netlists of commit c43bf50).
