# bias: start-up node 6.7 V below ground on a dead start

## Failure

The whole bench at ff_hot (`signoff sim signoff/kerquad.toml whole --corner ff_hot`, commit
49b58cf) gave max_any_v = 9.10 V on XM7 of the bias, drain to source, at 0.34 µs. The bench
starts from a dead circuit (`tran ... uic`) and ramps vdda to 3.6 V in 0.5 µs. Node nsu, between
the weak pull-up XM7 (0.5/100 µm, gate at vmid) and its vmid cascode XM8, fell to -6.7 V while
vdda passed 2.2 V. At ss_cold with vdd = 3.6 V the same node gave 8.63 V. A block run of the bias
alone with the same ramp gave -6.79 V at 0.32 µs.

## Cause

nsu carries no DC path while the supply ramps (XM7 passes about 0.1 µA and XM8 is off once su
is pulled low), and its only capacitance is the drain and source junctions of XM7 and XM8 to
their NWell at vdda plus gate overlap, some 10 fF. None of these junctions can clamp the node
below ground, since a falling nsu only reverse-biases them. As vdda rises with the gate at vdda/2,
XM7's 50 µm² channel inverts, and the quasi-static charge model hands about 40 % of the channel's
hole charge (about 0.1 pC at 3.6 V) to the drain at once. Taken from 10 fF that is several volts.

The number itself is an artefact. The transit time of a 100 µm channel is about 1 µs, longer than
the ramp, and in a real device the drain end pinches off once nsu falls below vmid + |Vt|, so the
channel fills from the source. What is real is that nsu floats during power-up, held by
capacitance alone, and the scan has no way to tell the two apart.

## Fix

A 12 by 12 µm MIM capacitor (C4, about 0.2 pF) joins nsu to vdda, as C2 and C9 already do for
the other two weak pull-ups (npu in bias, gn1 in lsbias). nsu now follows vdda during the ramp
and sits at 2.07 to 2.19 V at ff_hot after it, against a lowest 0.00 V at t = 0. XM8 has its body
at nsu (see the enable-release note), so its drain-to-body voltage stays under 2.6 V.

The whole bench after the fix (commit e7d2755) shows no device of the bias among the largest
terminal voltages at either corner, and the bias still starts (startup bench, see below).
