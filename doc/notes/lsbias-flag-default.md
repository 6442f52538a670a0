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

## Fix

M122 and M152, 0.5/100 µm PMOS with the gate at vmid (about 50 nA, an eighth of the flag tail),
bleed cax and caz to vdda. With no tail current the flags now read out of regulation, and an
in-regulation reading needs the comparator to sink the bleed. The bleed moves the flag's trip by
a few mV of the gap between refx and refxl.

The DAC's exposure to a disable edge within about 1 µs of an enable stays open (design review
table, finding N1): a clamp of tp and tm to vdda while disabled would also pull the x follower's
node through the x trim DAC, and was not tried.

## Runs

Startup bench at ss_cold: the operating point failed in the same sign-off run; see the note on the
start-up bench operating point. Runs of this fix are listed in the closing table below.
