# Block benches at the crossings

Each block's shortest bench runs once at the crossings of the specification's ranges, outside CI.
`make crossings` (`python3 scripts/crossing.py -j 2`) writes a copy of each bench under
`build/crossings/CROSSING/` with the corner sections of the kit's libraries, `.temp`, every
temperature of the control section, and vdd and vddd replaced, runs it with `scripts/ngrun`, two
ngspice runs at a time, and judges the figures that the bench prints against the criterion beside
it in the table below. The runs below were made at commit 4e474fb with nominal devices (no
mismatch, so no seed) and took 15.6 CPU minutes (7.9 minutes of wall time at two runs at a time). They simulate the schematics, the core
included.

| Crossing | MOS | Passives | Temperature | vdda | vddd |
|---|---|---|---|---|---|
| ss_m40_3v0 | ss | res_wcs, cap_wcs | -40 C | 3.0 V | 1.08 V |
| ss_85_3v0 | ss | res_wcs, cap_wcs | 85 C | 3.0 V | 1.08 V |
| ff_85_3v0 | ff | res_bcs, cap_bcs | 85 C | 3.0 V | 1.32 V |
| ss_bcs_m40_3v0 | ss | res_bcs, cap_bcs | -40 C | 3.0 V | 1.08 V |
| ss_m40_3v6 (shifters only) | ss | res_wcs, cap_wcs | -40 C | 3.6 V | 1.08 V |

The first crossing has the same settings as the sign-off corner ss_cold. Benches that take a value
from another block take it from that block's bench at the same crossing: the OTA, CMFB and core
benches get ib_ota and ib_cmfb from the bias bench, dac_enable gets ib_dac, and the quad and core
benches get their gate centres from the servo bench. Their own tables at tt sit about 0.11 V above
the servo's gate levels (2.146 V against 2.033 V on x at 27 C), so the loop gains of the core
bench at the crossings (T0 of 5.0 to 6.3) are higher than its tt figure (3.27). The trim step
deck is `trim_step_tt` moved to each crossing, with its included chain inlined.

The chain-level crossings are rows of the sign-off configuration (signoff/kerquad.toml) and are
not repeated here: static_err, bw_x and ls_stability at 85 C and 3.0 V (with the cascode and sink
headroom rows), and the device rating of the whole bench at ss, -40 C, 3.6 V.

## Runs

| Bench | Criterion | Crossing | Figures | Result |
|---|---|---|---|---|
| bias | starts in all four start-up cases, bias_ok asserted while running and released when off, detector trips between 50 and 90 % of the running current; its currents are judged in the benches that take them | ss_m40_3v0 | started 1; iok running 3 V; iok off 5.637e-15 V; trip 0.65; ib_ptat 3.462 uA; ib_ota 6.902 uA | pass |
| | | ss_85_3v0 | started 1; iok running 3 V; iok off 4.573e-09 V; trip 0.6; ib_ptat 5.173 uA; ib_ota 10.31 uA | pass |
| | | ff_85_3v0 | started 1; iok running 3 V; iok off 5.583e-08 V; trip 0.7; ib_ptat 6.578 uA; ib_ota 13.11 uA | pass |
| | | ss_bcs_m40_3v0 | started 1; iok running 3 V; iok off 5.639e-15 V; trip 0.9; ib_ptat 4.388 uA; ib_ota 8.746 uA | pass |
| lsbias | quad_in overdrive 0.40 to 0.50 V, quad_out 0.53 to 0.63 V, x gate at most 2.45 V, z gate at most 2.65 V, top source of z saturated, ok asserted, overshoot on a 10 mV step at most 10 % | ss_m40_3v0 | od in 0.396 V; od out 0.4997 V; x gate 2.187 V; z gate 2.417 V; z top margin 0.4697 V; ok after en 9.89 us; ok with en low 1.211e-14 V; overshoot 0.3075 % | fail (od in, od out) |
| | | ss_85_3v0 | od in 0.4706 V; od out 0.6103 V; x gate 2.182 V; z gate 2.447 V; z top margin 0.3973 V; ok after en 6.456 us; ok with en low 6.337e-09 V; overshoot 3.633 % | pass |
| | | ff_85_3v0 | od in 0.4621 V; od out 0.6031 V; x gate 2.07 V; z gate 2.337 V; z top margin 0.5083 V; ok after en 3.839 us; ok with en low 6.756e-08 V; overshoot 8.507 % | pass |
| | | ss_bcs_m40_3v0 | od in 0.4167 V; od out 0.5302 V; x gate 2.208 V; z gate 2.448 V; z top margin 0.4363 V; ok after en 6.79 us; ok with en low 7.216e-15 V; overshoot 1.635 % | pass |
| ls | overshoot at most 10 % on 10 mV steps up and down, x and z | ss_m40_3v0 | overshoot 0 %; rise 163.1 to 169.7 ns | pass |
| | | ss_85_3v0 | overshoot 0 %; rise 207.6 to 217.2 ns | pass |
| | | ff_85_3v0 | overshoot 0 %; rise 159 to 160.2 ns | pass |
| | | ss_bcs_m40_3v0 | overshoot 0 %; rise 132 to 133.6 ns | pass |
| sw | series Ron at most 100 Ohm at 0.675, 0.8 and 0.925 V with vdda 3.0 V, output within 10 % of its new level inside one 10 MHz clock cycle | ss_m40_3v0 | Ron 23.49 Ohm; settling 1.678 ns | pass |
| | | ss_85_3v0 | Ron 38.14 Ohm; settling 1.728 ns | pass |
| | | ff_85_3v0 | Ron 31.66 Ohm; settling 1.094 ns | pass |
| | | ss_bcs_m40_3v0 | Ron 23.49 Ohm; settling 1.641 ns | pass |
| quad_in | every device in triode with 0.15 V to spare at full scale, half-scale error at most 0.7 %FS, with the servo's gate centre | ss_m40_3v0 | triode margin 0.1482 V; half-scale error 0.3699 %FS; K 170 uA/V2 | fail (triode margin) |
| | | ss_85_3v0 | triode margin 0.2227 V; half-scale error 0.31 %FS; K 103.2 uA/V2 | pass |
| | | ff_85_3v0 | triode margin 0.2142 V; half-scale error 0.3146 %FS; K 117.6 uA/V2 | pass |
| | | ss_bcs_m40_3v0 | triode margin 0.1691 V; half-scale error 0.3543 %FS; K 173.4 uA/V2 | pass |
| quad_out | every device in triode with 0.15 V to spare at full scale, half-scale error at most 0.7 %FS, with the servo's gate centre | ss_m40_3v0 | triode margin 0.1278 V; half-scale error 0.3156 %FS; K 69.23 uA/V2 | fail (triode margin) |
| | | ss_85_3v0 | triode margin 0.2382 V; half-scale error 0.2241 %FS; K 40.06 uA/V2 | pass |
| | | ff_85_3v0 | triode margin 0.2308 V; half-scale error 0.2231 %FS; K 46.14 uA/V2 | pass |
| | | ss_bcs_m40_3v0 | triode margin 0.1583 V; half-scale error 0.3 %FS; K 70.61 uA/V2 | pass |
| ota | open-loop DC gain into the quad load at least 23.3 dB (T0 of 2.0 at beta 0.136), phase margin at its own unity gain at least 55 deg, gain at outp 0.675 V within 10 % of the centre, tail node at most 1.8 V | ss_m40_3v0 | A0 25.72 dB; PM 78.52 deg; gain at 0.675 V 0.9663; tail 1.526 V; gm 1.441 mS | pass |
| | | ss_85_3v0 | A0 28.37 dB; PM 78.44 deg; gain at 0.675 V 0.9899; tail 1.395 V; gm 1.4 mS | pass |
| | | ff_85_3v0 | A0 27.89 dB; PM 72.09 deg; gain at 0.675 V 0.9905; tail 1.292 V; gm 1.754 mS | pass |
| | | ss_bcs_m40_3v0 | A0 27.31 dB; PM 72.5 deg; gain at 0.675 V 0.9757; tail 1.535 V; gm 1.726 mS | pass |
| cmfb | common-mode loop gain at least 30 dB, phase margin at least 60 deg, output common mode within 20 mV of vcm | ss_m40_3v0 | T0 cm 62.09 dB; PM cm 80 deg; cm error -0.8638 mV | pass |
| | | ss_85_3v0 | T0 cm 62.46 dB; PM cm 79.36 deg; cm error -1.728 mV | pass |
| | | ff_85_3v0 | T0 cm 60.02 dB; PM cm 78.9 deg; cm error -2.148 mV | pass |
| | | ss_bcs_m40_3v0 | T0 cm 62.87 dB; PM cm 78.95 deg; cm error -1.028 mV | pass |
| core | differential phase margin at least 55 deg, common-mode at least 60 deg and crossing below the differential loop, T0 at least 2.0, x bandwidth at least 1 MHz, output common mode within 20 mV of vcm | ss_m40_3v0 | PM dm 84.2 deg; PM cm 78.97 deg; fc cm / fc dm 0.2724; T0 6.008; bw_x 5.151 MHz; out cm 0.7991 V; gain 1.996 | pass |
| | | ss_85_3v0 | PM dm 88.62 deg; PM cm 78.7 deg; fc cm / fc dm 0.3697; T0 4.991; bw_x 3.67 MHz; out cm 0.7983 V; gain 2.078 | pass |
| | | ff_85_3v0 | PM dm 80.71 deg; PM cm 77.95 deg; fc cm / fc dm 0.3369; T0 5.881; bw_x 6.067 MHz; out cm 0.7978 to 0.7979 V; gain 2.112 | pass |
| | | ss_bcs_m40_3v0 | PM dm 79.59 deg; PM cm 78.08 deg; fc cm / fc dm 0.2699; T0 6.308; bw_x 7.457 MHz; out cm 0.799 V; gain 2.024 | pass |
| dac_enable | differential current at code 63 within half an LSB within the 20 wake cycles (2 us) after en, with the bias generator's DAC current | ss_m40_3v0 | settling 1131 ns | pass |
| | | ss_85_3v0 | settling 1318 ns | pass |
| | | ff_85_3v0 | settling 1258 ns | pass |
| | | ss_bcs_m40_3v0 | settling 1009 ns | pass |
| trim_step_tt | trim range beyond -27 and +27 mV at codes 0 and 63, step at most 2.0 mV | ss_m40_3v0 | code 0 -43.67 mV; code 63 42.89 mV; step 1.374 mV | pass |
| | | ss_85_3v0 | code 0 -60.86 mV; code 63 59.84 mV; step 1.916 mV | pass |
| | | ff_85_3v0 | code 0 -50.22 mV; code 63 49.38 mV; step 1.581 mV | pass |
| | | ss_bcs_m40_3v0 | code 0 -46.42 mV; code 63 45.59 mV; step 1.461 mV | pass |
| cmp | every decision right (four at 1 mV in both orientations, four at 30 mV), decision at most 20 ns after the strobe, no device above 3.63 V | ss_m40_3v0 | low decisions 0; high decisions 1; delay 10.94 to 14.36 ns; stress 3.02 V | pass |
| | | ss_85_3v0 | low decisions 0; high decisions 1; delay 17.16 to 22.39 ns; stress 3.02 V | fail (delay) |
| | | ff_85_3v0 | low decisions 0; high decisions 1; delay 14.19 to 17.67 ns; stress 3.023 V | pass |
| | | ss_bcs_m40_3v0 | low decisions 0; high decisions 1; delay 10 to 12.9 ns; stress 3.023 V | pass |
| shifters | both shifters pass both edges within 20 ns to full levels (within 50 mV of the rails), static current at most 0.1 uA on each supply, no device above 3.63 V | ss_m40_3v0 | delay 0.2737 to 16.02 ns; up high 3 V; down high 1.08 V; lows 1.496e-06 V; static 0.004584 uA; stress 2.348 V | pass |
| | | ss_85_3v0 | delay 0.2598 to 14.6 ns; up high 3 V; down high 1.08 V; lows 3.172e-06 V; static 0.009821 uA; stress 2.411 V | pass |
| | | ff_85_3v0 | delay 0.09547 to 7.684 ns; up high 3 V; down high 1.32 V; lows 4.551e-06 V; static 0.01187 uA; stress 2.53 V | pass |
| | | ss_bcs_m40_3v0 | delay 0.2571 to 12.3 ns; up high 3 V; down high 1.08 V; lows 1.401e-06 V; static 0.004647 uA; stress 2.354 V | pass |
| | | ss_m40_3v6 | delay 0.1759 to 14.31 ns; up high 3.6 V; down high 1.08 V; lows 1.342e-06 V; static 0.003996 uA; stress 2.849 V | pass |
| xtrim | x trim range beyond 25 mV at both ends and both reference signs (17 mV of x_eq and 7.5 mV of comparator at three sigma), a 16-code step within half a step 300 ns after the code changes (3.1 %) | ss_m40_3v0 | +Yref code 0 54.56 mV; +Yref code 63 -51.45 mV; -Yref code 0 -53.91 mV; -Yref code 63 52.03 mV; settling -0.2281 to 0.1016 %; step 1.682 to 1.683 mV | pass |
| | | ss_85_3v0 | +Yref code 0 82.88 mV; +Yref code 63 -78.66 mV; -Yref code 0 -82.04 mV; -Yref code 63 79.51 mV; settling -1.972 to -1.843 %; step 2.564 mV | pass |
| | | ff_85_3v0 | +Yref code 0 73.81 mV; +Yref code 63 -70.03 mV; -Yref code 0 -73.1 mV; -Yref code 63 70.74 mV; settling 2.427 to 2.499 %; step 2.283 mV | pass |
| | | ss_bcs_m40_3v0 | +Yref code 0 58.04 mV; +Yref code 63 -54.74 mV; -Yref code 0 -57.35 mV; -Yref code 63 55.38 mV; settling 0.1197 to 0.1908 %; step 1.789 to 1.79 mV | pass |

57 runs, 4 failing.

## Failures

- Servo overdrive at ss_m40_3v0 (lsbias, and with it quad_in and quad_out). The overdrives are
  0.396 V and 0.500 V against 0.40 V and 0.53 V, and the quads keep 0.148 V and 0.128 V of triode
  margin against 0.15 V. The reference's near-threshold replica and its I·R drop both fall at
  slow and cold corners, and the z overdrive spans more than its window over the crossings. Open,
  see the note "Crossing: servo overdrive low at ss, -40 C, 3.0 V".
- Comparator delay at ss_85_3v0. Decisions that lower q take 22.4 ns against 20 ns, while
  decisions that raise q take 17.2 ns (24.3 and 19.1 ns at commit 449cc90, before the clock
  filter was halved). The cause is the weak tail,
  which loses current when hot, as the note "cmp: decision delay above 20 ns at ss, 85 C, 3.0 V"
  found with typical passives and vddd 1.2 V (18.1 and 21.0 to 22.9 ns then). Every decision is
  still right and is read 100 ns after the strobe. Open.
- X trim settling at ss_85_3v0, mended. A 16-code step was 9.1 % short of its final value 300 ns
  after the code changed, against 3.1 %, because the follower's compensation on nd slowed its
  answer to the trim current at the lowest follower current. The compensation is now 0.55 pF
  behind 19.4 kΩ, and the step is 1.9 % short (note "Crossing: x trim settled slowly at ss, 85 C,
  3.0 V").

The bias bench first failed its start-up cases at ss_m40_3v0 because it called a case started
only above 4 µA of PTAT current, and the running PTAT current is 3.46 µA there. The bench now
compares each case with the running current at its own temperature, and the bias generator starts
in all four cases at every crossing. No cell was changed.

## The comparator's corner copies

The comparator bench had four copies that differed only in their corner lines and the prefix of
their figure names (checked with diff). They are now runs of the runner with typical passives and
vddd 1.2 V as before, and the ff and ss copies at 3.6 V give the same largest device voltages as
the note "cmp: device voltages above 3.63 V at 3.6 V" (3.625 V and 3.627 V, XMQ3 and XMQ6).

| Former copy | Command |
|---|---|
| cmp_ff | `python3 scripts/crossing.py cmp --process ff --temp 85 --vdd 3.6` |
| cmp_ss | `python3 scripts/crossing.py cmp --process ss --temp -40 --vdd 3.0` |
| cmp_ss36 | `python3 scripts/crossing.py cmp --process ss --temp -40 --vdd 3.6` |
| cmp_ss_hot | `python3 scripts/crossing.py cmp --process ss --temp 85 --vdd 3.0` |

## Not run

- The whole and cal benches, at any crossing.
- The longer block benches of blocks that have a shorter one (dac, the mismatch benches cmp_mc,
  dac_mc and ota_mc, xeq_share), and the corner copies of the shifter, trim step, DAC enable and
  mismatch benches.
- The ls bench runs its followers at the fixture's currents (10 and 15 µA); the followers at the
  servo's currents are in the lsbias runs.
