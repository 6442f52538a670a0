# kerquad_analog: wire loads between blocks stop the cal bench

## Failure

Estimated wire loads of 30 to 100 fF (kit cparasitic) on the 33 nets between blocks of
kerquad_analog (follower inputs and outputs, servo gates, bias currents, trim nodes, shifter
outputs, vmid) left every figure at tt nearly unchanged (function_tt 0.336 %FS, pm_dm 83.5 deg,
bw_x 2.66 MHz at 85 C), but the sign-off run of that commit lost 4 of 30 cal runs to
"timestep too small", at 0.11 µs into the supply ramp at ss_cold and in one tt sample.

## Cause

Found later, with the comparator and OTA of the next cut. The nominal cal run at ss_cold then
stopped the same way at 10.86 µs without any wire load (`signoff sim signoff/kerquad.toml cal
--corner ss_cold --samples 0`), and a run of its deck that saved every node showed what moves at
that instant. The servo's ok stage ands iok, okx and okz in a stack of three NMOS devices (M83,
M84, M85). When okx rises while okz is still low, the node g2 between M84 and M85 has no DC path
and only the junctions of two 2 µm devices, and okx's edge couples it from -0.05 V to 0.9 V in
15 ns. Gear-2 integration cannot take that node through the edge. The earlier notes saw the same
stop where bias_ok rises.

Earlier reading, before the cause was found: A 1 µs supply ramp instead of 0.5 µs carried three of the failing samples through, but
ss_cold sample 2 then stopped at 11.6 µs, where bias_ok rises. The same stop at the same place had
been seen before with a looser truncation tolerance (xtrtol=7), so the transient of the servo's ok
stage is near the edge of what gear-2 integration gets through.

## Fix

The stack nodes g1 and g2 of the servo's ok stage each get a 4 by 4 µm MIM capacitor (24 fF) to
ground. The nominal ss_cold cal run then ran through. The wire loads between blocks are still to
be put back on top of this fix.
