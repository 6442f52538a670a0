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

## Open

rating_cold_high stands on signoff/pending with its best figure, 3.829 V (sign-off run of commit
c43bf50). Next to try: hold the ok stack until the flag comparators have had their tail current
for a fixed time, or a clamp of the DAC's tp and tm while disabled (design review table, N1).
