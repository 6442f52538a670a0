# cal: settling of the grid after calibration

## Failure

The first grid stepped its 81 points at 0.5 µs each and read the mean of the last 100 ns of each.
The mean of the 100 ns before that differed by up to 0.51 %FS (`grid_settle_pct`, cal bench at
tt, no mismatch), against the 0.05 %FS the reading needs. The difference was proportional to y and
changed sign with the direction of the x step, so it was the x path still moving.

## Cause

A 62.5 mV x step at y = FS gives a 62.5 mV output step. The x followers overshoot by 4 to 8 %
(ls bench), and the output takes about 450 ns to come within 125 µV. The first point is the
largest step, from the centre of the square to a corner (250 mV at the output).

## Fix

- Each point now lasts 0.7 µs, and the first point is applied one dwell early, so it has 1.4 µs
  (`scripts/grid_pwl.py` writes `benches/cal_grid.spice`).
- The same cal run at tt, no mismatch, then gave a largest change of 0.025 mV (0.01 %FS) between
  the last two 100 ns windows of any point, at the fifth point of the first row.
- The bench clock stops at 29 µs, after ready and after the power and offset windows. The clock
  reaches only the SAR's bridge, and without it the grid's time step is set by the x and y
  steps alone.
