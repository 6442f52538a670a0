# bias and servo: off switches kick their nodes below ground at bias_en

## Failure

In the whole bench at ff_hot (commit 49b58cf) eleven devices of bias and lsbias exceeded 3.63 V
within 4 ns of bias_en rising at 1.00 µs: XM8 of the bias 3.79 V drain to body, servo XM118 and
XM148 3.76 V drain to source, bias XM26 3.72 V, servo XM121 and XM151 3.66 V, bias XM74 3.66 V
and XM71 3.64 V, all drain to body. At ss_cold with vdd = 3.6 V servo XM118 reached 3.79 V.

## Cause

Every node that an en-low switch holds at ground (su, nd1, vgn, ib_ptat, ib_servo, vbnx, vbnz,
okx, okz) is the drain of a PMOS whose body or source is at vdda, so it sits exactly at 3.6 V
with 30 mV to spare. The receivers XM43 (bias) and XM3 (lsbias) pulled enb from vmid to ground
in 0.4 to 0.5 ns. The switches turned off faster than their channel charge could drain to vss,
so the rest of it and the gate overlap charge were left on the released nodes, which went down
to -0.11 to -0.19 V. These nodes stay undriven until the bias has started, so the dip lasted
microseconds.

## Fix

- A rhigh resistor (R7 in bias, R5 in lsbias, 0.5/68 µm, 220 kΩ) sits between each enb
  node and its receiver's drain. enb now falls in 8.9 ns (bias) and 11.9 ns (lsbias) at ff_hot and
  in 16.4 and 21.8 ns at ss_cold, 10 % to 90 %, so each switch empties its channel into vss while
  it still conducts. A long receiver was tried first, and its own channel charge lifted enb to
  2.5 V before it fell.
- The vmid cascodes whose drains are switched to ground have their body at their source: XM6,
  XM8, XM26, XM71 and XM74 in bias, XM121 and XM151 in lsbias. Their drain-to-body voltage is
  then under 2.6 V however far the drain dips. The cascodes of the OTA output stage already use
  this arrangement.

After the fix the lowest of those nodes is -0.03 V and no bias or servo device is above 3.62 V in
the whole bench at ff_hot or at ss_cold with vdd = 3.6 V (commit e7d2755). bias_ok rises one
clock later at ss_cold (ready at 23.10 µs against 23.00 µs).
