# CPU time of the strobe and trim-change cycles

Each trial of the calibration takes four clock cycles: the cycle in which the trim code changes
and the strobe falls, two quiet cycles, and the strobe cycle. In the cal bench at tt the two
busy cycles cost about 210 and 240 accepted time points and the quiet ones 28, so the 24 trials
hold most of the run. We looked for the nodes that hold the time step there.

## Failure

The profile of the cal bench at tt at commit f9d2dab (`python3 scripts/profile.py cal --corner
tt`, nominal devices, one thread) counts 19,571 accepted and 5,037 rejected time points, 78,114
Newton iterations and 923 MOSFETs, which is 72.1 million device evaluations. The project's
budget is 35.9 million.

## Cause

We studied copies of that profile deck with the transient stopped early. The accepted points of
the second trial of the first search (16.4 to 16.6 µs, transient stopped at 17.0 µs) fall as
below, in 10 ns bins from the clock edge. The truncation error follows the third derivative, so
the nodes named are those with the largest third divided difference of voltage over each step,
read from a copy with `save all` stopped at 16.62 µs.

| Time in cycle | Strobe cycle | Nodes | Cycle after | Nodes |
|---|---|---|---|---|
| 0 to 10 ns | 72 | strobe bridge edge, the strobe up shifter (inb, n1, n2, outb, u1) | 88 | strobe and trim bridges, two up shifters, the DAC bit inverter (d3b, n3) |
| 10 to 20 ns | 20 | clkf, nk, clkb | 88 | strobe shifter output, clkb, the reset of o1, o2, x1, x2, a1, a2 (steps down to 11 ps), then clkf |
| 20 to 30 ns | 74 | x1, x2, cs, o1, o2 (integration and regeneration), a1, qb | 12 | clkf |
| 30 to 40 ns | 45 | a1, q, the down shifter (y, yb), decision_l | 5 | clkf |
| 40 to 100 ns | 30 | q and y settling, the bench clock's falling edge | 16 | the bench clock's falling edge |
| Cycle | 241 | | 209 | |

No single node holds the step. Every event in the chain (bridge edge, shifter latch, clock
inverter, regeneration, SR latch, down shifter, and the exponential approach of clkf to ground
after the reset) costs 10 to 40 points at a relative tolerance of 1e-4, whatever its speed. A
regeneration over many decades costs most, because the step stays a fixed fraction of the latch's
time constant.

Rejections come from the same events. A run stopped at 16.0 µs gives 2,595 accepted and 543
rejected points, one stopped at 17.0 µs 4,052 and 1,052, so the microsecond that holds two and a
half trials has 1,457 accepted and 509 rejected points and 6,735 iterations. Reading the
counters at every accepted point (`stop when` and `resume`, which adds points of its own, so it
only places them) showed the rejections spread over every busy window, one for every two to
three accepted points, at 6 to 10 iterations each, and not bunched at one event. At that rate
the 24 trials hold about 4,900 of the 5,037 rejections of the cal run.

## Attempts

Each row is a copy of the profile deck of commit f9d2dab stopped at 17.0 µs (two and a half
trials) with one change, run by ngspice with `rusage all`.

| Change | Iterations | Accepted | Rejected | Result |
|---|---|---|---|---|
| none | 16,524 | 4,052 | 1,052 | |
| logic_out bridges with 1 ns edges instead of 200 ps | 16,695 | 4,060 | 1,102 | no gain, not kept |
| SR latch pull-downs MQ3, MQ6 at 0.3/1 µm instead of 0.3/2 µm | 16,592 | 4,057 | 1,074 | q falls sooner, the down shifter's points move with it, not kept |
| clk filter RK and CK removed | 16,310 | 3,972 | 1,052 | the reset overlaps the trim change, but in the stress scan MR1 to MR4 reach 3.639 V at ss, -40 C, 3.6 V and MT 3.635 V at ff, 85 C, 3.6 V, so rejected |
| clk filter RK and CK removed, MPka and MPkb at 1/2 µm | | | | MR1 to MR4 reach 3.671 V in the same scan, rejected |
| RK halved to 10 kΩ | 16,400 | 3,999 | 1,063 | kept |

The bridge edges do not matter, because the shifter's own inverter and its rhigh filters set its
edges. The clk filter was first placed against the up shifter's undershoot, which the shifter no
longer has (the note on the shifter's released output), but its slow fall is still what holds the
reset devices and the tail inside the rating. Halved, it brings the reset sooner after the strobe's
fall, further into the trim change, and keeps the worst device voltage within 1 mV of where it
was.

## Fix

RK is 10 kΩ (rppd, 0.5/19.25 µm), so the clk filter's time constant is 1.5 ns. Commit 0211086.

| Run | Accepted | Rejected | Iterations | MOSFETs | Evaluations |
|---|---|---|---|---|---|
| cal at tt, commit f9d2dab | 19,571 | 5,037 | 78,114 | 923 | 72.1 M |
| cal at tt, commit 0211086 | 19,194 | 4,995 | 76,799 | 923 | 70.9 M |

The comparator keeps its figures on the same seeds (threshold benches, 30 seeds, bisection to
31 µV):

| Corner | Offset sigma before | after | Half-sum sigma before | after | Largest half-sum after |
|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 2.433 mV | 2.436 mV | 0.047 mV | 0.049 mV | 0.109 mV |
| ss, 3.0 V, -40 C, slow passives | 2.132 mV | 2.129 mV | 0.034 mV | 0.034 mV | 0.062 mV |
| ff, 3.6 V, 85 C, fast passives | 2.753 mV | 2.777 mV | 0.061 mV | 0.065 mV | 0.156 mV |

No seed's straight threshold moved by more than one bisection step at tt, two at ss and three at
ff, where the offset sigma rises by 1 %. The stress scan of the comparator bench
(`python3 scripts/crossing.py cmp --process ff --temp 85 --vdd 3.6 --vddd 1.32` and the same at
ss, -40 C, 3.6 V, vddd 1.08 V) gives:

| Crossing | Worst before | after | Delay before | after |
|---|---|---|---|---|
| ff, 85 C, 3.6 V | 3.625 V (MQ3, MQ6) | 3.626 V (MQ3, MQ6) | 14.8 to 18.1 ns | 13.1 to 16.4 ns |
| ss, -40 C, 3.6 V | 3.627 V (MQ3, MQ6) | 3.627 V (MQ3, MQ6) | 10.4 to 13.2 ns | 8.9 to 11.7 ns |

The decisions come 1.5 to 1.7 ns sooner, since the filter delays the strobe less. In the whole
bench at commit 0211086 the largest device voltage is Vgs of the comparator's MQ3 at both rating
rows, 3.627 V at ff_hot (`signoff sim signoff/kerquad.toml whole --corner ff_hot`) and 3.626 V
at ss_cold with vdd at 3.6 V (`--corner ss_cold --at vdd=3.6`). The sign-off run of commit
c46ab73 gave 3.626 V and 3.625 V, so the margin to 3.63 V is now 3 and 4 mV.

The cal bench at tt prints the same figures, read with the bench's own post-processing from the
raw files of the two profile runs. Every figure other than the trial outputs is equal to all six
printed digits, and the trial outputs differ by at most 3 µV. `signoff sim signoff/kerquad.toml
cal --corner tt --samples 0` at commit 0211086 prints the same figures.

| Figure | f9d2dab | 0211086 |
|---|---|---|
| offset_cal_mv | 0.863854 | 0.863854 |
| trim_code, xtrim_code | 32, 32 | 32, 32 |
| search codes (first, second, x positive, x negative) | 31, 31, 32, 31 | 31, 31, 32, 31 |
| grid_err_pct | 0.948863 | 0.948863 |
| t_cal_us | 13.8013 | 13.8013 |

## Open

The cut is 1,315 iterations, 1.7 % of the run, against the half of the run's device evaluations
that the budget asks of the project. What remains in the busy cycles is the sum of events that
the comparator, the shifters and the DAC need, each at its own cost, and no tolerance may change.
Larger cuts lie outside these blocks:

- The bench clock costs 19 to 28 points in every quiet cycle at its two 1 ns edges. Its 110
  quiet cycles hold 2,804 points of the cal run at f9d2dab, against 11,409 in the 55 busy ones.
- The SAR's sequence sets the number of busy cycles. Every trial has its own strobe cycle and its
  own trim-change cycle, and the two quiet cycles between them cost another 56 points.
- The DAC's bit inverters switch on the shifter outputs in the cycle after the strobe and add their
  own points there (d3b, d5b).
