# kerquad datasheet

kerquad multiplies two differential voltages and divides by a third, vo = G·vx·vy/vz, with two
sg13_hv NMOS quads in triode around a folded-cascode OTA. At every enable it shorts its x and y
inputs to vcm and trims the OTA's folding nodes with a 6-bit current DAC until the output offset
is nulled, then trims the x followers until the x-input offset is nulled. The core (OTA, CMFB and
both quads) is drawn, and every figure here comes from benches that simulate its extracted netlist
with the other blocks as schematics carrying estimated wire loads.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | logic supply |
| vss | ground | 0 V | ground of both domains |
| xp, xm | input | vcm ± 125 mV | x, 250 mV differential full scale, gate load only |
| yp, ym | input | vcm ± 125 mV | y, 250 mV differential full scale, carries the quad current |
| zp, zm | input | vcm ± 250 mV | gain input, 0.5 V differential for 250 mV out at full scale |
| vcm | input | 0.8 V | common-mode reference, gate load only |
| outp, outm | output | vcm ± 125 mV | product, for 10 pF on each |
| clk | input | vddd | calibration clock, 10 MHz |
| rst_n | input | vddd | asynchronous reset, active low |
| bias_en | input | vddd | starts the bias generator and the shift servo |
| en | input | vddd | powers the core and starts calibration |
| ready | output | vddd | calibration done, output valid |
| trim5 to trim0 | output | vddd | offset trim code readback |

## Operation

bias_en starts the constant-gm bias and the shift servo. bias_ok is high once the bias current
has passed an absolute threshold (60 to 65 % of its nominal value) and both servo loops are in
regulation. After en the SAR waits until bias_ok has been high for 8 cycles and then runs the
calibration below. ready then rises, and it falls again if en or bias_ok drops.

| Phase | Cycles at 10 MHz |
|---|---|
| synchronise en | 2 |
| wake the core | 20 |
| offset search, 6 decisions of 3 settling cycles and a strobe | 24 |
| exchange the comparator inputs, settle | 3 |
| offset search with the decision inverted | 24 |
| apply floor((c1 + c2 + 2)/2), y to +Yref, settle | 4 |
| x search at +Yref | 24 |
| y to -Yref, x trim back to mid code, settle | 3 |
| x search at -Yref | 24 |
| apply the rounded mean of the x codes, reference off | 1 |
| release the input switches and settle | 8 |
| ready | 1 |
| total | 138 cycles, 13.8 µs |

| Quantity | Value |
|---|---|
| offset trim step | 1.37 to 1.92 mV over the crossings of process, temperature and supply |
| offset trim range | ±43.3 mV at ss, -40 C, 3.0 V, the narrowest |
| x trim step at the output, ±Yref | 2.03 mV at tt, 1.68 to 2.57 mV over the crossings |
| x trim step, referred to x | about 2.0 mV at tt |
| x trim range at the output, +Yref | +65.6 to -62.1 mV at tt |
| y reference during the x searches | ±247 mV at tt |

The offset trim figures come from the block bench `trim_step_tt` moved to each crossing, and the
x trim figures from the block bench `xtrim` at tt and at the crossings (`make crossings` at commit
449cc90 and `scripts/ngrun benches/blocks/xtrim.sp` at commit ae17380, schematics, no mismatch).
The step referred to x is the output step divided by k·Yref (4.09 /V times 0.247 V).

The gain input is meant for vz = 0.5 V. At tt the product k·vz is 1.945, 2.040 and 2.114 V at
vz = 0.4, 0.5 and 0.6 V (first-cut schematic, read at the review of the first cut), so the gain
follows 1/vz within 5 % over that range.

## Figures per corner

| Row | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt | %FS | 0.8073 |  |  |
| function | %FS | 0.8073 | 0.5363 | 1.21 |
| offset_cal | mV | 0.1743 to 1.356 | 0.4191 to 0.7819 | 0.3134 to 1.183 |
| offset_raw | mV | 0.7635 to 6.291 | 0.513 to 5.083 | 1.124 to 6.964 |
| t_cal | us | 13.8 | 13.8 | 13.8 |
| power | mW | 1.36 |  |  |
| static_err | %FS | 0.8656 to 1.055 | 0.9187 to 1.07 | 0.8141 to 0.9818 |
| static_mismatch | %FS | 0.7807 to 1.338 | 0.9244 to 1.515 | 0.7302 to 1.579 |
| bw_x | MHz | 2.089 to 2.836 | 1.717 to 2.239 | 2.541 to 3.488 |
| pm_dm | deg | 88.97 to 89.76 | 87.97 to 92 | 85.4 to 86.08 |
| pm_cm | deg | 80.67 to 80.82 | 80.75 to 81.05 | 80.36 to 80.5 |
| dr | dB | 60.97 to 65.27 | 60.83 to 64.82 | 61.14 to 65.44 |
| ls_stability | % | 2.672 to 3.669 | 1.151 to 2.802 | 4.664 to 5.027 |
| bias_startup |  | 1 | 1 | 1 |
| thd | dBc | -57.18 | -53.24 | -59.77 |
| drift | mV | 0.047 to 0.2687 |  |  |
| search_headroom |  | 27 to 30 | 27 to 30 | 25 to 30 |
| rating | V | 3.327 | 3.025 | 3.626 |
| rating_cold_high | V |  | 3.632 |  |
| cascode_headroom | mV |  | 289.8 | 258.7 |
| sink_headroom | mV |  | 378.4 | 406.8 |
| bw_x_low_supply | MHz |  | 1.717 | 2.506 |
| static_err_low_supply | %FS |  | 0.9187 | 0.8284 |
| ls_stability_low_supply | % |  |  | 4.79 |

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| full-scale output of the best fit, whole bench (mV) | 256.3 | 250.9 | 266.7 |
| enable to ready with bias_en and en together, whole bench (µs) | 21.0 | 25.8 | 18.5 |
| core_static, the drawn core alone (%FS) | 0.59 | 0.77 | 0.50 |

The first table was made by `scripts/datasheet_table.py` from the `values.csv` of the sign-off
run of commit e6cf85f named in the README, and the second was read from the post logs of the same
run and of its core configuration. Every figure comes from benches that simulate the extracted
core. Rows with a range give the spread over temperature or mismatch samples at that corner; the
crossing rows (the last five) run at 85 C and 3.0 V, or at 3.6 V for rating_cold_high, which is
missed by 2 mV and stands on `signoff/pending`.
