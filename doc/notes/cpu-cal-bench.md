# CPU time of the cal bench

## Failure

The sign-off of commit e6cf85f took 53 minutes on 8 cores against the 30-minute aim. The cal
bench made 33 of its runs (three corners, each with ten mismatch samples) and took 288 of its 365
CPU minutes.

## Cause

We counted the time points of the tt run's cal.raw by phase. The calibration (13.5 to 27.3 µs)
holds 13 398 of the 19 399 points, against 1 666 before en and 3 864 for the whole 9 by 9 grid. A
clock cycle in which nothing but the clock changes costs 20 to 30 points. The cycle in which the
strobe rises costs 180 to 260, most of them 20 to 50 ns after the edge while the comparator's latch
regenerates on its weak tail, and the cycle in which it falls and the trim code changes costs
another 200 to 240. The 24 trials therefore make more than half the points of a run. This is the
comparator's own dynamics (a weak tail and a filtered clock edge, chosen against kickback), not a
bench artefact.

## Attempts

Each is a cal run with nominal devices through `signoff sim signoff/kerquad.toml cal --samples 0
-j 1`, with one option added in the deck's control section before the transient, compared with
the same run without it. The CPU times are user times while other simulations shared the
machine.

| Option | Corner | Points | CPU | Largest change of a printed figure |
|---|---|---|---|---|
| none | tt | 19 399 | 8.2 min | |
| reltol=1e-3 | tt | 12 422 | 4.7 min | 0.02 mV on a trial output of the x search, 6e-5 %FS on grid_err_pct |
| none | ss_cold | 19 154 | 7.6 min | |
| reltol=1e-3 | ss_cold | stopped at 18.1 µs | | "timestep too small" during the x search |
| reltol=3e-4 | ss_cold | 15 348 | 6.0 min | 0.013 mV on a trial output, 5e-5 %FS on grid_err_pct |
| method=trap | ss_cold | 16 063 | 7.7 min | |
| method=trap | tt | 16 162 | 7.3 min | |

- reltol=1e-3 halves the run at tt but stops at ss_cold, so it cannot serve the 33 runs.
- reltol=3e-4 saves a fifth at ss_cold. That would bring the whole of CI to about 45 minutes, not
  30, and its robustness over the 30 mismatch samples is unknown, after the failure one step
  looser. We keep reltol=1e-4.
- The trapezoidal rule takes fewer points but more Newton iterations for each, so it gains nothing.

## Fix

None. The CI time stays on `signoff/pending` as cpu_time with its best figure, 53 minutes. A real
cut needs fewer strobe events or a comparator that regenerates in fewer steps, and the comparator
was sized for its kickback and offset (see the notes on the comparator).
