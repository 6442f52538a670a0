# Analog-level benches: controls through the up shifters

## Failure

With the DAC, switch and enable controls of `benches/analog.spice` driven at vddd level through
nine lsup instances, as the macro drives them, the static bench stopped at tt, 27 C and -40 C
(`signoff sim signoff/kerquad.toml static --corner tt`). The operating point fell through gmin
and source stepping to a transient operating point, which then failed with "timestep too small"
at the third trial code of the trim search. The run took six minutes against 50 s. A .nodeset of
every shifter's output and its complement did not change that.

## Cause

Not found. Each lsup is a cross-coupled latch, and the trim search reloads the circuit at every
trial code, so every operating point has to find the latches' state again from nothing.

## Fix

None yet. The DC, AC and noise benches keep their vdda-level control sources through 100 Ω. In
these analyses an up shifter's output is a static rail (vdda through its PMOS or ground through
its NMOS, with no current), so the levels are the same. The transient benches (whole, cal) drive
every control through the up shifters. The gap stays on `signoff/pending` as bench_controls.
