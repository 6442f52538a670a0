# Bench cost: device evaluations per run

We count a bench's cost as ngspice prints it: Newton iterations times MOSFETs (PSP103VA devices in
`inventory`). Unlike CPU seconds it does not move with the machine's load. `scripts/profile.py
BENCH --corner CORNER` lets signoff write the bench's deck, reruns it with `rusage all` and
`inventory` added to its last control block, and prints the figures below. A bench with several
runs at a corner (temperatures, crossings) is profiled at its first run.

## Baseline

Commit f9d2dab (the circuit of 90aa3f8), schematics with the core extracted finger by finger,
nominal devices, one thread a run, with other simulations sharing the 8-core machine (the
analysis times read high by an unknown amount; the counts do not depend on it).

| Bench | Corner | Equations | Accepted | Rejected | Newton iterations | MOSFETs | Evaluations | Analysis time |
|---|---|---|---|---|---|---|---|---|
| cal | tt | 7,039 | 19,571 | 5,037 | 78,114 | 923 | 72.1 M | 529 s |
| cal | ss_cold | 7,039 | 19,410 | 4,861 | 77,367 | 923 | 71.4 M | 513 s |
| whole | tt | 7,039 | 18,572 | 4,876 | 75,810 | 923 | 70.0 M | 513 s |
| startup | tt | 4,803 | 14,871 | 11,185 | 75,807 | 584 | 44.3 M | 331 s |
| thd | tt, -40 C | 5,163 | 5,008 | 0 | 12,375 | 683 | 8.5 M | 66 s |
| stb | tt, -40 C | 5,167 | | | 9,980 | 683 | 6.8 M | 45 s |
| ls | tt, -40 C | 5,163 | 1,547 | 1 | 8,133 | 683 | 5.6 M | 40 s |
| noise | tt, -40 C | 5,163 | | | 7,009 | 683 | 4.8 M | 31 s |
| static | tt, -40 C | 5,163 | | | 2,702 | 683 | 1.8 M | 11 s |
| bw | tt, -40 C | 5,163 | | | 2,260 | 683 | 1.5 M | 10 s |

The cal run's transient spent 412 s in device load and 65 s in factoring. `inventory` counts 923
PSP devices where the review's count of the netlist gave 919. The static figure is the grid's DC
sweep alone, because the trim search before it resets the counts at each trial.

The sign-off runs the cal bench 33 times (three corners, ten mismatch samples each and the
nominal run), so the cal bench is about three quarters of the CPU time of the kerquad
configuration. The startup bench runs six times, three of them for its planted fault.

## After the merged extraction, the DAC of kit devices and the halved clock filter

Commit 6468c07, the same conditions. The core is Magic's extraction with parallel fingers merged
(53 devices instead of 256), each DAC has 84 MOSFETs instead of 106 (units as kit devices of
m = 2, with the half bit and the discharge devices), two up shifters carry the half bits, and the
comparator's clock filter resistor is halved.

| Bench | Corner | Equations | Accepted | Rejected | Newton iterations | MOSFETs | Evaluations | Analysis time |
|---|---|---|---|---|---|---|---|---|
| cal | tt | 5,512 | 19,144 | 5,059 | 76,795 | 700 | 53.8 M | 392 s |
| whole | tt | 5,512 | 18,132 | 4,785 | 74,181 | 700 | 51.9 M | 373 s |
| startup | tt | 4,803 | 14,871 | 11,185 | 75,807 | 584 | 44.3 M | 345 s |
| dac_disable | ss_cold, 3.0 V | 3,597 | 8,352 | 2,522 | 37,158 | 460 | 17.1 M | 133 s |
| thd | tt, -40 C | 3,445 | 5,008 | 0 | 12,305 | 436 | 5.4 M | 38 s |
| stb | tt, -40 C | 3,449 | | | 8,984 | 436 | 3.9 M | 24 s |
| ls | tt, -40 C | 3,445 | 1,547 | 1 | 7,631 | 436 | 3.3 M | 23 s |
| noise | tt, -40 C | 3,445 | | | 6,769 | 436 | 3.0 M | 18 s |
| static | tt, -40 C | 3,445 | | | 2,825 | 436 | 1.2 M | 7 s |
| bw | tt, -40 C | 3,445 | | | 2,243 | 436 | 1.0 M | 6 s |

A cal run at tt went from 72.1 to 53.8 million evaluations, 25 % fewer, against the 50 % of its
budget (35.9 million). Almost all of it came from the device count. The time points did not
move, because no single node holds the step in the strobe and trim-change cycles (note on the CPU
time of the strobe and trim-change cycles). The dac_disable row runs at 3.6 V, and the profile
script has no `--at`, so its line is the same deck at the corner's 3.0 V.

The budget is still missed. A further cut needs fewer MOSFETs that switch in every trial (the 23
up shifters are 276 of the 700) or fewer events in each trial, both changes of the circuit.

## What remains, and why the budget stays open

The accepted points of the cal run at tt at commit 6468c07 (profile run above) fall as below, read
from its raw file by the time of each point.

| Span | Accepted points |
|---|---|
| supply ramp and bias start-up, 0 to 13.5 µs | 1,702 |
| calibration, 54 busy cycles (trim changes, strobes, exchange, turns, apply) | 10,881 |
| calibration, 84 quiet cycles | 2,257 |
| release and the 9 by 9 grid, 27.3 to 86.1 µs | 4,322 |

The 700 MOSFETs that every Newton iteration evaluates are about 276 in the 23 up shifters (12 each
with the kit inverter), 168 in the two DACs, 81 in the shift servo, 53 in the merged core, 46 in
the bias and 35 in the comparator. We weighed the cuts that are left against the circuit:

- Driving the DAC switches straight from the 1.2 V logic would remove 14 shifters and 14 bit
  inverters (224 devices), because the switch sources sit near 1 V. The specification joins the
  comparator and the DAC to the logic through cross-coupled level shifters, so we did not take it.
- Driving each switch pair from the shifter's two outputs would remove the 7 bit inverters of each
  DAC (56 devices, 8 %). Those inverters hold the off switch gates against the tp step at a trim
  edge, with pull-ups of a quarter of the switch width (note on the DAC switch gates lifted above
  vdda). The shifter's cross pull-up is 1/0.8 µm, which lifted d4b 32 mV above vdda and broke the
  rating when the inverters had that size.
- The busy cycles cost what their events cost (note on the CPU time of the strobe and trim-change
  cycles), and the number of trials is set by the four 6-bit searches.

Neither remaining cut reaches the budget alone: 644 MOSFETs would need 55,700 iterations, 27 %
fewer than today. The row stays open at 53.8 million evaluations.

## Where the sign-off's wall time goes

The clean-clone CI run of commit 0f3e041 took 69 minutes, 57 of them in the kerquad spec group.
We read each run's start and end from the times of its files in the run's spec folder (the
command file written at launch, and the log last written at the end). The 104 runs of the spec
group add up to 24,455 s of wall time, run eight at a time.

| Bench | Runs | Sum of run times | Longest run |
|---|---|---|---|
| cal | 33 | 18,297 s | 634 s |
| whole | 4 | 2,373 s | 630 s |
| startup | 3 | 1,213 s | 447 s |
| static | 11 | 633 s | 66 s |
| model | 3 | 407 s | 161 s |
| every other bench | 50 | 1,532 s | 131 s |

- Eight runs were in flight for the first 45 minutes. A cal run takes 400 to 630 s among seven
  others, against 392 s of analysis alone, because the eight runs share the machine's memory
  bandwidth.
- The last 8 minutes held one run, the whole bench at ss_cold with vdda at 3.6 V (503 s) for
  rating_cold_high, which signoff started 49 minutes into the group. Started first, it would
  have cut about 6 minutes. The order of the runs is signoff's, and we have not found a setting
  of the configuration that moves it.
- The cal bench holds 75 % of the run time. At 30 minutes the whole sum would have to fall to
  about 11,500 s, which is less than the cal runs alone take today.

The faults check took another 8 minutes, most of it the three startup runs of the start-up fault.

The clean-clone CI run of commit bd773b1, on an otherwise idle machine, took 63 minutes, 52 of
them in the spec group. Its 104 runs add up to 21,915 s (cal 16,238 s), and the same whole run at
ss_cold and 3.6 V was again the last one, alone for its final 5.5 minutes.

## After the wire loads inside the up shifter and on vcm

Commit e86a232 adds 3 fF on five internal nets of each up shifter and 100 fF on vcm (note on the
not-a-number stop of dac_disable). The same profile script at that commit, five or six runs
sharing the machine (dac_disable at ss_cold, so at 3.0 V, as before):

| Bench | Corner | Equations | Accepted | Rejected | Newton iterations | MOSFETs | Evaluations | Analysis time |
|---|---|---|---|---|---|---|---|---|
| cal | tt | 5,512 | 18,821 | 4,878 | 74,938 | 700 | 52.5 M | 358 s |
| whole | tt | 5,512 | 17,801 | 4,593 | 72,277 | 700 | 50.6 M | 354 s |
| startup | tt | 4,803 | 14,871 | 11,185 | 75,807 | 584 | 44.3 M | 292 s |
| dac_disable | ss_cold, 3.0 V | 3,597 | 8,313 | 2,562 | 36,891 | 460 | 17.0 M | 108 s |
| thd | tt, -40 C | 3,445 | 9,008 | 0 | 20,324 | 436 | 8.9 M | 55 s |
| stb | tt, -40 C | 3,449 | | | 9,028 | 436 | 3.9 M | 23 s |
| ls | tt, -40 C | 3,445 | 1,547 | 1 | 7,671 | 436 | 3.3 M | 21 s |
| noise | tt, -40 C | 3,445 | | | 6,789 | 436 | 3.0 M | 17 s |
| static | tt, -40 C | 3,445 | | | 2,825 | 436 | 1.2 M | 8 s |
| bw | tt, -40 C | 3,445 | | | 2,243 | 436 | 1.0 M | 6 s |

The loads add no equations, since a capacitor adds no node. A cal run at tt takes 52.5 million
evaluations, 2.4 % fewer than at 6468c07 and still 46 % above its budget of 35.9 million. The
thd line differs from the one above because its deck now runs more periods after settling,
not because of the loads. The startup line is the same to the iteration, since its bench holds
only the bias, the shift servo and four followers, with neither an up shifter nor kerquad_blocks.

The clean-clone CI run of commit e86a232 (empty HOME, otherwise idle machine) took 59 minutes
(3,514 s): 49 minutes in the kerquad spec group, 347 s in its faults check and 159 s in
`make flow`. The spec group's 104 runs add up to 21,248 s, read from the times of their files as
above:

| Bench | Runs | Sum of run times | Longest run |
|---|---|---|---|
| cal | 33 | 15,721 s | 562 s |
| whole | 4 | 2,064 s | 555 s |
| startup | 3 | 1,124 s | 428 s |
| static | 11 | 546 s | 57 s |
| model | 3 | 380 s | 136 s |
| every other bench | 50 | 1,413 s | 123 s |

The whole bench at ss_cold and 3.6 V again started last, 42 minutes into the group, and ran alone
for its final 4 minutes.

The clean-clone CI run of commit 8933e8b, which changes only documents after e86a232, took 47
minutes (2,849 s): 38 minutes in the spec group, 396 s in the faults check and 123 s in
`make flow`, and printed the same 247 values. Its 104 runs add up to 16,260 s (cal 33 runs,
11,825 s, longest 394 s; whole 1,497 s; startup 956 s; static 428 s; model 346 s; every other
bench 1,208 s). Every bench ran faster by a similar share (cal 25 %, whole 27 %) with the same
decks and the same values, so the difference lies in the machine's speed at the time, not in
the circuit. The whole bench at ss_cold and 3.6 V
again finished last, alone for its final 3.5 minutes.
