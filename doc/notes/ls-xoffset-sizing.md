# ls: the x-equivalent offset cannot be sized away

## Failure

The 9 by 9 grid stepped after calibration in the cal bench gave 1.21, 3.73, 0.92 and 4.58 %FS on
mismatch samples 1 to 4 at tt (`signoff sim signoff/kerquad.toml cal --corner tt --samples 4`,
limit 2 %FS). On samples 2 and 4 the output at x = 0 was -7.8 and +8.1 mV, and -10.1 and
+9.3 mV, at y = +FS and -FS. That is an x-equivalent offset x_eq, which multiplies y and which the
calibration at x = y = 0 cannot see. With k·yFS = 1, 1 mV of x_eq is 0.4 %FS at full-scale y.

## Cause

`benches/blocks/xeq_share.sp` moves the threshold of one device at a time by 1 mV and prints the
change of x_eq (tt, 27 C, `scripts/ngrun benches/blocks/xeq_share.sp build/xeq`).

| Device | Size | Sensitivity | Vt sigma | Share, both sides |
|---|---|---|---|---|
| ls M3, follower current sink | 2/4 µm | 1.60 | 2.47 mV | 5.60 mV |
| ls M1, follower PMOS | 4/6 µm | 1.04 | 0.92 mV | 1.35 mV |
| quad_in, each device | 10.2/10 µm | 0.52 | 0.69 mV | 0.72 mV (four) |
| ls M2, M4, servo, switches | | below 0.02 | | negligible |

Their root sum of squares is 5.8 mV sigma, and the four samples' x_eq (0.5 to 9.7 mV) agree with
it. M3's share is its threshold times gm3/gm1, because the follower's shift moves by dI/gm1.

## Attempts

- M1 at 16/24 µm and M3 at 4/48 µm, with M4 at 2/3 µm and M2 at 66 µm to keep nd near 1 V for M3's
  headroom. The shares fell to 0.33 mV (M1) and 0.53 mV (M3), 0.94 mV in all with quad_in, but
  the follower rang with 33 to 109 % overshoot in the ls bench. M1's gate capacitance at 3 µA puts
  its transit frequency near 1.3 MHz, inside the follower's loop.
- M3 at 6/28 µm alone (share about 0.8 mV) left the follower as it was but raised the servo's
  overshoot to 9.2 to 11.3 % at tt (ls_stability limit 10 %), because M3's gate capacitance loads
  the servo's vbnx node, which its diode M111 drives at 0.76 µA.
- M3 at 3/12 µm (share about 1.9 mV) raised the x follower's overshoot to 8.1 % at -40 C, with too
  little gain in x_eq to pay for it.

Sizing therefore buys at most a factor of three before the followers or the servo lose their
margin, and quad_in's 0.72 mV stays. The followers are left as they were.

## Fix

Not by sizing. The x offset is trimmed at calibration instead: with x held at vcm, y is driven to
+Yref and -Yref from an on-chip reference, an x-side trim is searched to null the output each
time, and the mean of the two searches is kept, which removes every share above. Until that
is in, static_mismatch stays on `signoff/pending`.
