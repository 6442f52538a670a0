# lsbias: a false bias_ok at power-up at ss, -40 C, 3.6 V

## Failure

The sign-off run of commit c43bf50 (`.ci/run` on a clean clone) gave rating_cold_high 3.829 V at
ss_cold with vdd = 3.6 V in the whole bench: xdac.xmsp5, gate to source, from 3.72 to 9.57 µs.
In the same run servo_ok rose at 2.31 µs, fell at 3.39 µs and rose again at 10.92 µs. The SAR
raised core_en at 2.7 µs on the false bias_ok, dropped it at 3.7 µs and calibrated from 11.3 µs
(ready at 24.8 µs).

## Cause

- The in-regulation flags okx and okz are inverters (M118, M148) on the flag comparators' outputs
  cax and caz. With no tail current (ib_ptat not yet there) nothing drives cax, which rested at
  0.8 V, so M118 held okx high from 0.25 µs, before bias_en and through the bias start-up.
- iok rose at 2.3 µs. The comparators, biased from the same moment, took until 2.7 µs to pull
  cax to vdda, and okx fell only at 3.0 µs, slowed by the 24 fF added on cax and okx in commit
  04d0334. For that time iok, okx and okz were all high and the ok stack asserted ok.
- At the core_en drop the DAC's pd rose by 0.8 V while its unit sources were in triode (the
  folding nodes were still high from the core's start), and their gate-drain capacitance lifted
  s5 and tp 0.23 V above vdda, where nothing discharged them.

## First attempt, reverted

M122 and M152, 0.5/100 µm PMOS with the gate at vmid (about 50 nA, an eighth of the flag tail),
bled cax and caz to vdda, so that with no tail current the flags would read out of regulation.
`signoff sim signoff/kerquad.toml whole --corner ss_cold --at vdd=3.6 -j 1` on commit d75a702
made it worse: 3.984 V on xservo.xm115, drain to source, ready at 25.20 µs, prod_err_pct
0.399 %FS. The cal bench at ss_cold (`--samples 0`) still gave t_cal 13.80 µs and offset_cal
0.711 mV, and the ls bench at tt gave 4.01 %. The waveforms of that run were not read for want
of time, so the cause of the new peak is not known. The bleeds were taken out again; the
schematic is that of commit c43bf50.

## Fix

The ok stack gains a fourth series device, M90, whose gate okd is a 0.73 pF MIM (C17) charged
by M91, a 1/4 µm PMOS on the tail mirror's gate vgt. okd therefore ramps only once ib_ptat flows,
at about 0.3 V/µs at ss, -40 C, and M92 empties it while en is low. The flags are read only
about 2.5 µs after iok rises, five times the 0.5 µs that cax took to reach vdda. C18 (24 fF) sits on the new stack node g3, like C11 and C12.

- A bench of bias and lsbias alone at ss, -40 C, 3.6 V, supply ramped in 500 ns and en at 1 µs
  (ngspice by hand, not in the tree): before the change ok rose at 2.22 µs with iok; after it
  okx and okz fell by 3.0 µs, okd crossed 0.8 V at 4.70 µs and ok rose at 10.75 µs, once both
  servos were in regulation.
- `signoff sim signoff/kerquad.toml whole --corner ss_cold --at vdd=3.6 -j 1`, schematic with the
  extracted core, on the working tree of commit 6bc364e plus this change: servo_ok rose once, at
  10.92 µs, core_en rose once, at 11.32 µs, ready at 24.80 µs, prod_err_pct 0.399 %FS, and the
  largest terminal voltage was 3.625 V on xcmp.xmq3, gate to source, against 3.63 V.
- The same whole run, repeated with the bias change of the next commit (M51's gate on vss, note
  "bias: iok crept up at ss, -40 C, 3.0 V and a cal run stopped"), gave 3.625 V again.
- The lsbias block bench at tt gave ok_settling_time 5.77, 7.44 and 4.77 µs at 27, -40 and
  85 C, so the delay is shorter than the servos' own settling and does not set ok.

## Open

The DAC itself still has no clamp: a core disable while its unit sources are in triode lifts tp
and s5 above vdda. With this fix only an en pulse shorter than about 1 µs on a running bias
reaches that state (design review table, N1).
