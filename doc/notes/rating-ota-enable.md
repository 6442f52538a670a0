# ota: bias node above the supply at core_en

## Failure

In the whole bench at ff_hot (commit 49b58cf) node nc1 of the OTA, between the ib mirror MB4 and
its vmid cascode MB5, rose to 3.90 V at 5.006 µs, 4 ns after core_en began to rise. That is
3.90 V from MB4's drain and MB5's source to their body at vss.

## Cause

With en low the bias lifts ib to vdda and nbs follows to 2.8 V, and nc1 is left floating at
about 2.8 V, since MB5 is off with its source above vmid. When MB3 pulls nbs to ground, MB4
(4/4 µm) turns on hard, and the charge model draws about half of its new channel's electrons from
its drain. nc1 has only the junctions of MB4 and MB5, a few fF, so it jumped by 1 V before the
channel current pulled it down. A block run of the OTA bias branch reproduced it (3.82 V at ff,
85 C). With MB4 cut to 1/1 µm the jump vanished, which locates it in MB4's channel charge.

## Fix

The ib mirror is made four times smaller at the same ratio: MB1 from 8/4 to 4/2 µm, MB4 from 4/4
to 2/2 µm, so both keep one length. In the block run nc1 now peaks at 3.03 V at ff, 85 C and
2.71 V at ss, -40 C, both at 3.6 V. vbp moves by 5 to 8 mV (less than 2 % of its current). In the
whole bench (commit e7d2755) nc1 peaks at 2.92 V at ff_hot and 2.69 V at ss_cold with vdd = 3.6 V.
The core layout follows the new sizes, and `signoff run signoff/core.toml -j 2` gives SIGNOFF PASS.
