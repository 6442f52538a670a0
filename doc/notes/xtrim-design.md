# xtrim: x offset trim at calibration

The x-equivalent offset x_eq (mostly the threshold of each x follower's current sink M3, then the
follower PMOS M1 and quad_in) multiplies y and is invisible at x = y = 0. We now trim it at every
enable. After the two offset searches, x stays shorted to vcm, y is driven to +Yref and then to
-Yref from an on-chip reference, and a second 6-bit trim on the x followers is searched to null
the output each time. The mean of the two codes is kept with the same rule as the offset trim,
floor((c1 + c2 + 2)/2). The comparator's own threshold and every term even in y appear with the
same sign in both searches and cancel in the mean.

## Circuit

- x trim. A dac cell instance (xxdac) at a 2 µA bias steers 63 units of 89 nA between its two
  outputs. xcal mirrors each output down by 17.5 into a sink on the drain node nd of one x
  follower. lsx is ls with nd brought out as a port. A sink of dI on nd raises that follower's
  shift by dI/gm1 (gm1 = 10.3 µS at 3.0 µA), so one code moves x by about 1.04 mV. The minus-side
  diode is 31/32 of the plus-side one, so code 32 gives equal sinks and zero trim. The sinks take
  164 nA from each nd at code 32, and M3 of lsx is 1.89 µm wide instead of 2 µm to keep M1 at
  3.0 µA.
- y reference. swy is the y input switch with the shunt ends brought out (refp, refm). xcal ties
  them to vcm except in the x phase. With ref_pos it steers one PMOS source (80/1 µm on vbpx,
  12.7 µA) into refp and one NMOS sink (1.9/1 µm on vbnx, 12.3 µA) out of refm, and ref_neg
  exchanges them. The y nodes are then driven by current into the quad, and Yref is 264.2 mV
  at tt. The same two devices serve both polarities, so |+Yref| and |-Yref| differ only through
  quad_in mismatch. The source and sink differ by 0.45 µA, which only lifts the y common mode
  (836 mV at tt), and that is even in y and cancels. The reference carries no current outside the x phase.
- The trim DAC bias, its output currents and the mirrors add 26 µW, and the power after
  calibration is 1.312 mW at tt without mismatch.

The first version biased the DAC for a 5 nA unit and drove nd directly. It did not settle, as the
note on the trim DAC bias describes.

## Sequence

| Phase | Cycles at 10 MHz |
|---|---|
| synchronise en, bias_ok already held | 2 |
| wake the core | 20 |
| offset search, swap low, 6 decisions of 3 settling cycles and 1 strobe | 24 |
| exchange, settle | 3 |
| offset search, swap high | 24 |
| offset mean applied, reference to +Yref, settle | 1 + 3 |
| x search at +Yref | 24 |
| reference to -Yref, x trim back to 32, settle | 3 |
| x search at -Yref | 24 |
| x mean applied, reference off | 1 |
| release the input switches and settle | 8 |
| ready | 1 |
| total | 138 cycles, 13.8 µs |

SETTLE went from 6 to 3 and RELEASE from 10 to 8. The trial outputs printed by the cal bench stay
on a straight line against the code within 0.05 mV (offset searches, 1.23 mV a code at tt sample
3), and a 16-code x step is within 1.3 % (0.23 mV) of its final value 300 ns after the code
changes in the block bench. At +Yref the
x trim lowers the output as the code rises, at -Yref it raises it, and the SAR keeps a bit in each
search while the output has not crossed the threshold. The cal bench now enables at 13.5 µs
instead of 15 µs, so that ready is at least 1 µs ahead of the grid at 29 µs.

Each single x search sees the comparator threshold c and the offset r left by the first trim as
(c + r)/(k·Yref), with k·Yref = 1.06 at tt. The range of about +34 to -32 mV of x therefore
covers x_eq and the comparator together. Tt sample 4, where (c + r)/(k·Yref) is near 16 mV, kept
codes 38 and 6, 6 codes from the end. The rounded mean leaves at most one step and about 0.35 mV
rms.

The block bench benches/blocks/xtrim.sp (tt, 27 C, no mismatch, `scripts/ngrun
benches/blocks/xtrim.sp build/xtrim/blk`) gives:

| Figure | Value |
|---|---|
| Yref at ref_pos, ref_neg | +264.2 mV, -264.2 mV (asymmetry 0.008 %) |
| y common mode with the reference on | 836 mV |
| output step per code at +Yref, -Yref | -1.100 mV, +1.100 mV |
| output at codes 0 and 63, +Yref | +35.8 mV, -33.5 mV |
| x_eq at code 32 | 0.03 mV |
| 16-code step, error 300 ns after the code change | 1.3 % |

The table is from the first x trim. The same bench on the circuit of commit ae17380 (`scripts/ngrun
benches/blocks/xtrim.sp build/xtrim/now`) gives 2.03 mV per code at both signs, 0.05 mV of x_eq at code 32
and 0.4 % settling error, since the DAC bias and the followers changed afterwards (note on the
x trim DAC's bias).

The asymmetry of Yref under mismatch was not measured on its own. It enters the kept code only as
(c + r)/(k·Yref) times the relative difference of |+Yref| and |-Yref|.

## Results

These runs were made on the commit that added the x trim (73220dc), before the unit-instance DAC,
the rating fixes and the wire loads between blocks. The README gives the sign-off figures of the
later circuit.

Cal bench, fixed-seed mismatch samples, `signoff sim signoff/kerquad.toml cal` with
`--corner tt --samples 4` and `--corner ss_cold,ff_hot --samples 2`, at the corner's own supply and
temperature. The residual x_eq is half the difference of the grid outputs at x = 0, y = ±FS. The
column before the x trim is the same bench and samples at tt on commit beec79f.

| Corner, sample | grid_err_pct | before the x trim | x codes (+Yref, -Yref, kept) | residual x_eq | offset_cal |
|---|---|---|---|---|---|
| tt, 1 | 1.54 %FS | 1.21 | 37, 31, 35 | -0.73 mV | 1.56 mV |
| tt, 2 | 0.79 %FS | 3.73 | 27, 20, 24 | +0.18 mV | 0.32 mV |
| tt, 3 | 1.36 %FS | 0.92 | 30, 35, 33 | +0.04 mV | 1.80 mV |
| tt, 4 | 1.17 %FS | 4.58 | 38, 6, 23 | +0.08 mV | 1.25 mV |
| ss_cold, 1 | 1.24 %FS | | 36, 32, 34 | -0.34 mV | 0.73 mV |
| ss_cold, 2 | 1.31 %FS | | 24, 22, 23 | -0.58 mV | 0.82 mV |
| ff_hot, 1 | 1.36 %FS | | 37, 30, 34 | +0.12 mV | 1.92 mV |
| ff_hot, 2 | 1.14 %FS | | 30, 18, 24 | -0.50 mV | 0.99 mV |

t_cal is 13.80 µs in every run. On samples 1 and 3 at tt the grid error rose although x_eq fell.
What is left there is the offset after calibration (1.56 and 1.80 mV, 0.6 and 0.7 %FS on the
grid), which the exchanged comparator searches leave because their two thresholds are not
opposite (on sample 3 they lie near +1.3 and -6.1 mV).

Other runs at tt with this commit:

| Bench | Figure | Value |
|---|---|---|
| cal, no mismatch | grid_err_pct, power_mw, x codes | 0.87 %FS, 1.312 mW, 32 and 31 kept 32 |
| whole | prod_err_pct | 0.385 %FS, ready at 20.9 µs |
| ls | ls_stability | 4.19 % at -40 C (x overshoot 3.6 to 4.2 % from -40 to 85 C) |
| noise | dr_db | 60.94 dB at 85 C, 158.7 µV at (0, FS) |

Not run: the cal bench with ten samples at each corner, ss_cold and ff_hot beyond two samples, the
whole bench away from tt, the ls and noise benches away from tt, and the startup bench, which
still builds the x followers from ls without the trim.
