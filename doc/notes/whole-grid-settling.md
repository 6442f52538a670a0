# whole: grid points read before they settled

## Failure

The whole bench held each point of its 3 by 3 grid for 600 ns and read the mean of its last
300 ns. At ff_hot the DAC rating run showed the point x = 0, y = +FS still 10.4 mV from its final
value when that window opened and 0.61 mV at its end, and function moved from 1.210 to 1.144 %FS
between two runs whose outputs over the last 100 ns agree within 8 µV, because the window mean
depended on where the time steps fell.

## Cause

The grid was timed for CPU, not for settling. After a full-scale step the output overshoots by
about 1 % and settles slowly, so a window that starts 300 ns after the step reads the tail.

## Fix

Each point is now held 1.2 µs (tran to 37.8 µs, post `--step 1.2e-6`). In `signoff sim
signoff/kerquad.toml whole --corner ff_hot -j 1 --out build/signoff/whole_ff` (lsx and the core
layout as before their later changes) the output 600 ns after a step is still up to 0.68 mV from
the mean of the last 100 ns of its point, and the mean of the last 300 ns equals the mean of the
last 100 ns within 1 µV at every point. function at ff_hot falls from 1.21 to 0.356 %FS, and the
run takes 18 437 time points against 18 031. max_any_v is unchanged at 3.626 V.
