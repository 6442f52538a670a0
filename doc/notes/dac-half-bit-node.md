# dac: the half bit's source node pulled below vss at an enable

## Failure

With the half bit drawn as a 1/20 µm source (MUH) and 0.5 µm switches, the disable bench (`signoff sim signoff/kerquad.toml dac_disable --corner ss_cold --at vdd=3.6 -j 1`, schematic with the extracted core, on a working tree before commit 7bb5d4d with that half bit and 4 µm discharge devices) gave 3.768 V on xblocks.xxdac.xmsph, gate to source. Its source sh, the half bit's source node in the x DAC, fell from 1.19 V to -0.17 V in the 150 ns before the end of the 500 ns pulse, and every longer pulse repeated it (3.764 V). The shorter pulses stayed at 3.625 V or less.

## Cause

- In the first microsecond after en the units are still off, since pd falls slowly from vdda. The x DAC's outputs sit near 0.6 V, below a threshold, so the on switch of every bit conducts nothing and its source node floats.
- As pd falls through the threshold, the channel of each source forms and takes part of its charge from the floating drain. MUH had twice a unit's gate area on a node with 2 µm of junction (MUH and two 0.5 µm switches), where a unit has 3 µm, so its node fell about three times as far as a unit's.
- The half bit's dh is tied low, so dhb and the gate of MSPH stay at vdda while sh goes below vss. Nothing clamps a PMOS drain that goes below vss, since its junctions are to the n-well at vdda.

## Fix

MUH is now 0.5/10 µm, half the unit's width at its length, which gives it a unit's gate area per µm of drain, the ratio that holds every bit's source node in the same bench. The narrow-width terms of the model move its weight a little from one half (weights in the note on the unit grouping and the half bit). The same bench on commit fe63f22 gave 3.611 V on xdac.xmsp5, gate to body, and the x DAC's sh stayed at or above 0 V (note on the DAC's discharge at disable).
