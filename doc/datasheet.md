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
| function_tt | %FS | 0.3683 |  |  |
| function | %FS | 0.3683 | 0.3118 | 0.3728 |
| offset_cal | mV | 0.04951 to 0.8003 | 0.02337 to 0.5691 | 0.04718 to 0.4668 |
| offset_raw | mV | 0.5224 to 7.285 | 0.05865 to 5.118 | 1.2 to 10.49 |
| t_cal | us | 13.8 | 13.8 | 13.8 |
| power | mW | 1.352 |  |  |
| static_err | %FS | 0.9137 to 1.082 | 0.9483 to 1.114 | 0.8797 to 1.025 |
| static_mismatch | %FS | 0.6654 to 1.275 | 0.7538 to 1.185 | 0.5083 to 0.8976 |
| bw_x | MHz | 2.634 to 3.384 | 2.116 to 2.679 | 3.27 to 4.303 |
| pm_dm | deg | 84.99 to 86.17 | 84.75 to 88.7 | 80.69 to 81.69 |
| pm_cm | deg | 79.91 to 80.21 | 80.01 to 80.52 | 79.55 to 79.84 |
| dr | dB | 60.97 to 65.31 | 60.83 to 64.86 | 61.14 to 65.47 |
| ls_stability | % | 2.822 to 4.064 | 1.211 to 3.125 | 5.534 to 6.707 |
| bias_startup |  | 1 | 1 | 1 |
| thd | dBc | -57.08 | -52.93 | -59.76 |
| drift | mV | 0.1323 to 0.5616 |  |  |
| search_headroom |  | 24 to 31 | 24 to 31 | 22 to 30 |
| xsearch_headroom |  | 27 to 31 | 27 to 31 | 27 to 31 |
| rating | V | 3.324 | 3.02 | 3.627 |
| rating_cold_high | V |  | 3.626 |  |
| cascode_headroom | mV |  | 290.1 | 258.2 |
| sink_headroom | mV |  | 377.8 | 406.9 |
| bw_x_low_supply | MHz |  | 2.116 | 3.225 |
| static_err_low_supply | %FS |  | 0.9483 | 0.8875 |
| ls_stability_low_supply | % |  |  | 6.846 |
| dac_disable | V |  | 3.611 |  |

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| full-scale output of the best fit, whole bench (mV) | 254.2 | 248.8 | 263.8 |
| enable to ready with bias_en and en together, whole bench (µs) | 21.1 | 25.9 | 18.6 |
| core_static, the drawn core alone (%FS) | 0.60 | 0.78 | 0.50 |

The first table was made by `scripts/datasheet_table.py` from the `values.csv` of the sign-off
run of commit 8b76fc8 named in the README, and the second was read from the post logs of the same
run and of its core configuration. Every figure comes from benches that simulate the extracted
core. Rows with a range give the spread over temperature or mismatch samples at that corner; the
crossing rows (rating_cold_high and the five after it) run at 85 C and 3.0 V, or at 3.6 V for rating_cold_high,
and dac_disable runs at ss_cold with vdda at 3.6 V.

drift is a stretch row, and its trim does not come from the SAR. The drift bench finds the code at
27 C by a DC search that reads the sign of the output at each trial, as an exact comparator would,
applies that code plus half a step as the SAR would, and holds it at -40 C and 85 C.
