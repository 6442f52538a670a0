# cal: offset placed near each end of the trim range

The offset trim must reach the raw offset at ss, -40 C, where its step is smallest and its range
narrowest. We placed an offset about 3 codes inside each end of the range and ran the calibration
there, to see that both searches end inside the range and that the applied mean still trims the
output to within the 4 mV of offset_cal.

## Benches

The offset is a current into one of the OTA's folding nodes, a stimulus of the bench alone. It
enters the net that the offset DAC steers (trimp or trimm of kerquad_blocks, reached as
`xdut.xanalog.trimp` in the cal benches), where the DAC's own currents act.
The current raises outp − outm when it enters trimp and lowers it when it enters trimm.

- `benches/blocks/offset_ends.sp` is an operating-point run of the analog chain (schematics, ss,
  -40 C, 3.0 V, nominal devices). It prints the output at code 32 (offset_raw_mv), the code where a
  search with an exact comparator ends (search_code) and the transresistance from the folding node
  to the output.
- `benches/cal_ends_low.sp` and `benches/cal_ends_high.sp` are the cal bench with the current
  added. They share the cal bench's circuit (`benches/cal_circuit.spice`), and `make cal-ends`
  runs them through `benches/cal_ends.toml` with the extracted core, as in sign-off. It is a
  longer sweep outside CI, and its results are recorded below, failures too.

A search ends on the last code whose output is still below zero. Equal headroom at the two ends
therefore needs a crossing at code 3.5 and at code 60.5, which are 28 and 29 steps from zero trim,
so the current at the high end is larger. The currents were found with the rounded-mean SAR and
the DAC of unit instances, and the unit current is the same in the DAC of kit devices of m = 2.

| Run | Current | Offset at code 32 | Search code | Transresistance |
|---|---|---|---|---|
| none | 0 | +0.684 mV | 31 | |
| low end | 13.7 µA into trimp | +39.14 mV | 3 | 2.807 kΩ |
| high end | 14.2 µA into trimm | −39.17 mV | 60 | 2.807 kΩ |

With no current the output at code 32 is half a step, because code 31.5 is zero trim, so the step
is 1.369 mV there. One DAC unit at this corner is then 1.369 mV / (2 · 2.807 kΩ) = 0.244 µA, and
13.7 µA stands for 56 units.

## Calibration at both ends

`make cal-ends` at commit 0824714 (half-step rule, DAC units as kit devices of m = 2, merged
core extraction; ss, -40 C, 3.0 V, wcs passives, vddd 1.08 V, nominal devices, seed 1), output in
build/cal_ends:

| Figure | Low end | High end |
|---|---|---|
| offset_raw (output before the first trial) | 40.14 mV (+) | 40.97 mV (−) |
| search_first_code, search_second_code | 3, 3 | 60, 60 |
| applied result (trim_code) | 3.5 | 60.5 |
| search_headroom_codes | 3 | 3 |
| offset_cal | 0.307 mV | 0.342 mV |
| x searches, applied x trim | 32, 32, 32.5 | 32, 32, 32.5 |
| t_cal | 13.80 µs | 13.80 µs |

Both ends meet offset_cal with more than 3.6 mV to spare. The earlier record below, with the
rounded-mean rule, kept code 4 and 61 and left 0.69 and 0.67 mV.

### Recorded at commit ca5bcd9, rounded-mean rule

Both runs are `signoff sim signoff/cal_ends.toml BENCH --corner ss_cold -j 1` (the file then in signoff/) (ss, -40 C, 3.0 V,
wcs passives, vddd 1.08 V) with nominal devices and seed 1, written to `build/signoff/ends_low`
and `build/signoff/ends_high`.

| Figure | Low end | High end |
|---|---|---|
| offset_raw (output before the first trial) | 39.68 mV (+) | 39.70 mV (−) |
| search_first_code | 3 | 60 |
| search_second_code | 3 | 60 |
| kept code (trim_code) | 4 | 61 |
| search_headroom_codes | 3 | 3 |
| offset_cal | 0.691 mV | 0.667 mV |
| step at the crossing (trials 4 and 6) | 1.360 mV | 1.407 mV |
| grid_err_pct at the kept code | 1.098 %FS | 1.035 %FS |
| t_cal | 13.80 µs | 13.80 µs |

offset_cal is met at both ends, with 3.3 mV to spare against its 4 mV limit. Neither search
clipped, and the x searches ended at codes 32 and 31 in both runs. The step at the crossing lies
inside the 1.36 to 1.86 mV of the design rule.

## Not run

- Mismatch samples at the ends were not run. With nominal devices the comparator's offset is near
  zero, so both searches end on the same code. A comparator offset moves the two searches apart,
  one of them toward the end by about its size in steps, so with 3 codes of headroom an offset of
  more than about one step would take that search below the 2 codes that search_headroom asks for.
- The ends were run at ss_cold alone, where the range is narrowest.
