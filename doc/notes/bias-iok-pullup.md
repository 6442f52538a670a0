# bias: iok crept up at ss, -40 C, 3.0 V and a cal run stopped

## Failure

In the sign-off run of commit 9efb2f6 (`.ci/run` on a clean clone) the cal bench at ss_cold,
mismatch sample 9, stopped with "timestep too small" at 11.77 µs, trouble with node vcm, so
offset_cal, static_mismatch and search_headroom had no value for that sample. The other 32 cal
runs of that sign-off ran through.

## Cause

The same deck rerun by hand with every node saved showed iok, the bias block's current flag,
creeping from 0.08 V at 4 µs to 1.43 V at 11.7 µs instead of switching. Its detector had tripped
(ncmp at 1 mV from 6 µs on), but the gate of the pull-up M54, npu, can fall only through the
cascode M51, whose gate sat at vmid: npu stopped at 2.38 V, vmid plus one PMOS threshold, which
left M54 0.62 V of gate drive at 3.0 V and -40 C, below its threshold. iok then charged in
subthreshold. With iok at mid-rail the ok stack's top device was half on, and the run failed in
the step where okz rose as the z servo came into regulation. This is the same limit as the
ok stage in lsbias (note "lsbias: ok too late at ss, -40 C, 3.0 V"), where M81 got its gate
from vcm.

## Fix

M51 takes its gate from vss. npu now falls to about one PMOS threshold above ground, M54 is fully
on, and no device of the stage sees more than vdda between two terminals (M51 gate to source at
vdda while the flag is low).

- The failing deck of that run, with only this change in its netlist, ran past 11.77 µs
  (ngspice by hand).
- `signoff sim signoff/kerquad.toml startup --corner ss_cold -j 1` on the working tree with this
  change: started = 1, ok at each supply case.
- `signoff sim signoff/kerquad.toml whole --corner ss_cold --at vdd=3.6 -j 1` with this change:
  largest terminal voltage 3.625 V (against 3.63 V), ready at 24.80 µs, prod_err_pct 0.399 %FS.
- The bias block bench at tt (ngspice by hand) kept the iok trip at 65 % of the nominal current
  at -40, 27 and 85 C; on the 1 µs supply ramp iok rose at 1.30 µs, with ib_ptat at 102 % of its
  final value.

In the sign-off run of commit c46ab73 (`.ci/run` on a clean clone) sample 9 at ss_cold ran
through: offset_cal 0.428 mV, static_mismatch 1.541 %FS, search_headroom 27 codes.
