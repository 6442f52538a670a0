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

## Attempts

Each is the static bench at tt, 27 C, 3.3 V (`signoff sim signoff/kerquad.toml static --corner tt
--at temp=27 --at vdd=3.3 -j 1`) on a copy whose `benches/analog.spice` drives the nine controls
from vddd-level sources through 100 Ω into lsup instances, as the macro does. The bench as kept
takes about 70 s there and prints err_pct 0.942 %FS with gain_k 4.098.

1. A .nodeset of every shifter's output and its complement. The operating point still fell
   through gmin and source stepping, and the transient operating point failed with "timestep too
   small" at the third trial code, after six minutes.
2. ngspice's transient operating point as it comes (100 ns steps for 10 µs, after gmin and source
   stepping have failed). Every trial code converged and the run ended after 6.4 minutes, but the
   DC sweep of the grid read a wrong state: full scale 7e9 mV, gain_k 1.1e8, the folding sinks'
   Vds 0.8 µV.
3. `optran 0 0 0 100n 10u 0` in the control section, to go to the transient operating point at
   once. gmin stepping still ran at every trial code, and the transient operating point of the
   fourth trial code failed with "timestep too small" on vcm, after 11 minutes.

## Fix

None. The DC, AC and noise benches keep their vdda-level control sources through 100 Ω. In
these analyses an up shifter's output is a static rail (vdda through its PMOS or ground through
its NMOS, with no current), so the levels are the same. The transient benches (whole, cal) drive
every control through the up shifters. The gap stays on `signoff/pending` as bench_controls.
