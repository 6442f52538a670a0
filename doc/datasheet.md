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
| trim5 to trim0 | output | vddd | offset trim readback, the six upper bits of the applied result |

## Operation

bias_en starts the constant-gm bias and the shift servo. bias_ok is high once the bias current
has passed an absolute threshold (60 to 65 % of its nominal value) and both servo loops are in
regulation. After en the SAR waits until bias_ok has been high for 8 cycles and then runs the
calibration below. ready then rises, and it falls again if en or bias_ok drops.

Each search keeps a bit while the trimmed output is still below the comparator's threshold, so it
ends at or below its crossing. The two searches of a pair see the comparator's offset with
opposite signs, and the SAR applies c1 + c2 + 1 in half steps through a half-weight bit of the
DAC, which only the applied result uses. The applied trim is therefore within half a step of the
mean of the two crossings. The half bit is not read back on trim5 to trim0.

| Phase | Cycles at 10 MHz |
|---|---|
| synchronise en | 2 |
| wake the core | 20 |
| offset search, 6 decisions of 3 settling cycles and a strobe | 24 |
| exchange the comparator inputs, settle | 3 |
| offset search with the decision inverted | 24 |
| apply c1 + c2 + 1 in half steps, y to +Yref, settle | 4 |
| x search at +Yref | 24 |
| y to -Yref, x trim back to mid code, settle | 3 |
| x search at -Yref | 24 |
| apply the x codes' c1 + c2 + 1 in half steps, reference off | 1 |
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
| function_tt | %FS | 0.3883 |  |  |
| function | %FS | 0.3883 | 0.3301 | 0.3549 |
| offset_cal | mV | 0.1643 to 1.382 | 0.08129 to 1.23 | 9.271e-05 to 1.396 |
| offset_raw | mV | 0.4539 to 8.113 | 0.3475 to 6.473 | 0.6793 to 8.897 |
| t_cal | us | 13.8 | 13.8 | 13.8 |
| power | mW | 1.351 |  |  |
| static_err | %FS | 0.8659 to 1.073 | 0.9206 to 1.093 | 0.8134 to 0.9966 |
| static_mismatch | %FS | 0.7832 to 1.606 | 0.7904 to 1.998 | 0.5543 to 1.67 |
| bw_x | MHz | 2.545 to 3.261 | 2.048 to 2.584 | 3.161 to 4.138 |
| pm_dm | deg | 89.03 to 90.06 | 88.61 to 92.1 | 85.41 to 86.3 |
| pm_cm | deg | 80.07 to 80.37 | 80.16 to 80.66 | 79.74 to 80.02 |
| dr | dB | 60.98 to 65.32 | 60.85 to 64.88 | 61.15 to 65.48 |
| ls_stability | % | 2.732 to 4.003 | 1.141 to 3.134 | 5.424 to 6.576 |
| bias_startup |  | 1 | 1 | 1 |
| thd | dBc | -57.06 | -52.92 | -59.75 |
| drift | mV | 0.1624 to 0.5351 |  |  |
| search_headroom |  | 25 to 31 | 25 to 31 | 24 to 30 |
| rating | V | 3.324 | 3.02 | 3.626 |
| rating_cold_high | V |  | 3.625 |  |
| cascode_headroom | mV |  | 290.2 | 258.2 |
| sink_headroom | mV |  | 377.9 | 406.9 |
| bw_x_low_supply | MHz |  | 2.048 | 3.117 |
| static_err_low_supply | %FS |  | 0.9206 | 0.8288 |
| ls_stability_low_supply | % |  |  | 6.726 |

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| full-scale output of the best fit, whole bench (mV) | 254.2 | 248.7 | 263.8 |
| enable to ready with bias_en and en together, whole bench (µs) | 21.1 | 25.9 | 18.6 |
| core_static, the drawn core alone (%FS) | 0.60 | 0.78 | 0.50 |

The first table was made by `scripts/datasheet_table.py` from the `values.csv` of the sign-off
run of commit c46ab73 named in the README, and the second was read from the post logs of the same
run and of its core configuration. Every figure comes from benches that simulate the extracted
core. Rows with a range give the spread over temperature or mismatch samples at that corner; the
crossing rows (rating_cold_high and the five after it) run at 85 C and 3.0 V, or at 3.6 V for rating_cold_high.

drift is a stretch row, and its trim does not come from the SAR. The drift bench finds the code at
27 C by a DC search that reads the sign of the output at each trial, as an exact comparator would,
applies that code plus half a step as the SAR would, and holds it at -40 C and 85 C.
