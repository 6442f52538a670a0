# xtrim: trim DAC too slow at a 5 nA unit

## Failure

The first x trim put the dac cell's outputs straight on the drain nodes (nd) of the two x
followers, with the DAC biased at 116 nA so that its unit came out at 5.1 nA (1 mV of x per code).
In the cal bench at tt without mismatch the x searches kept codes 48 and 31 instead of about 32,
the kept code 40 left 8 mV of x offset, and grid_err_pct was 4.01 %FS. The outputs printed before
the strobes moved by less than a tenth of each trial step at +Yref.

## Cause

The DAC's PMOS mirror diode (pd) carries 0.315 times the bias, 37 nA here, and drives the gates of
all 63 unit devices (about 1.5 pF). The cell pulls pd to vdda while en is low, so after core_en
rises pd slews down at about 25 mV/µs and needs over 20 µs to reach its 0.6 V lower level. The x
searches start about 7 µs after core_en. An analog-level run with the DAC enabled long before
showed the trim settling within 300 ns, which pointed at the start-up and not at the followers.

## Fix

The DAC now runs at a 2 µA bias (unit 89 nA), and xcal divides its two outputs down by 17.5 with
long NMOS mirrors (8.5/8 µm diodes, 0.58/8 µm sinks) into the nd nodes. pd then carries 0.63 µA
and settles within about 1.5 µs of core_en. The sinks take 164 nA from each nd at code 32, so the
current sink M3 of lsx went from 2 µm to 1.89 µm wide and the follower still runs at 3.0 µA. The
rerun of the same bench kept codes 32 and 31 and gave 0.87 %FS
(`signoff sim signoff/kerquad.toml cal --corner tt --samples 0`).
