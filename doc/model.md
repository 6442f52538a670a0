# Error and noise model

The model (`kerquad/model.py`) solves the DC node equations of the core with the quads in triode,
so it reproduces the static error of the transistors without scaling an ideal product by
T/(1+T). The finite-loop-gain error is not a pure gain error: the even-order quad currents leave
through A and B and pull their common mode down, which moves the feedback factor with y² and vo²
(design review, finding R2). The model bench fits every parameter from block simulations at the
corner under test and compares the model's 9 by 9 grid with the transistors' grid in the same run.

## Equations

Each quad device carries a current from one channel end to the other, with both ends referred to
the body (vss):

    I = K(Vg)·[F(Vd) − F(Vs)],   F(V) = (Vg − vt0)·V − n·V²/2,   K(Vg) = k·(1 + k_slope·(Vg − gate_ref))

F stays at its peak beyond pinch-off, V = (Vg − vt0)/n. The threshold with the source at V is
vt0 + (n − 1)·V, so n is the body factor's slope. In quad_in, whose gates sweep with x, K rises
with the gate (k_slope) because the devices run close to moderate inversion at ss, -40 C. Each
quad_out device sees one gate voltage and is fitted with k_slope = 0.

The devices of each quad are named by the node that their source side joins and the pin on their
drain side: a_p and b_m are driven by gp, a_m and b_p by gm. quad_in joins yp and ym to A and B,
and quad_out joins fbm (its p pin) and fbp to A and B. The unknowns are va, vb, vo and the quad
drains yps and yms, and five equations hold:

    A:        I_in(a_p) + I_in(a_m) + I_out(a_p) + I_out(a_m) = 0
    B:        I_in(b_m) + I_in(b_p) + I_out(b_m) + I_out(b_p) = 0
    output:   gm_ota·(va − vb) − go_ota·vo + i_trim(code) = I_out(a_m) + I_out(b_m) − I_out(a_p) − I_out(b_p)
    y pins:   yps = vcm + y/2 − r_y·(I_in(a_p) + I_in(b_p)),   yms = vcm − y/2 − r_y·(I_in(a_m) + I_in(b_m))

The CMFB holds (vop + vom)/2 at v_ocm, so fbp = v_ocm + vo/2 and fbm = v_ocm − vo/2. The x gates
are cubic polynomials of the differential x input, one a side, which carry the x followers'
gain, shift and offset. The z gates are two constants at vz = 0.5 V. The trim current is

    i_trim(code) = i_trim0 + h·w_h + Σ b_k·w_k

for the half bit h and the bits b_0 to b_5 of the code. i_trim0 holds the OTA's own offset.

At zero input the loop gain is T = (gm_ota − c)·c / (G_out·G_A), with c = K_o·vz,
G_A = 2·K_i·vov_in + 2·K_o·vov_out and G_out = go_ota + 2·K_o·vov_out.

## Calibration

Each search keeps a bit while the comparator finds the output below its threshold, so it lands
on the floor of its crossing. The first search sees the comparator's offset c added to the
output, and the second, with the inputs exchanged, sees it subtracted. The applied code is
c1 + c2 + 1 in half steps. The x trim is searched at y = +Yref and -Yref with the offset trim
applied, in the same way, and shifts the x gates apart by x_step a code from code 32.

## Parameters

The model bench (`kerquad/model_bench.py`) runs three ngspice decks at the corner, with the cells
that signoff gives, the extracted core included.

| Deck | What it simulates | Parameters |
|---|---|---|
| loop | the analog blocks with the loop closed: the static bench's DC trim search, an x sweep, a y sweep and the 9 by 9 grid | v_ocm, x_plus, x_minus, zgp, zgm, r_y, and the transistor grid |
| open | fb and both outputs held by sources at v_ocm, fb and then the outputs stepped by ±40 mV differential, then the DAC at codes 0, 0.5 and each single bit | gm_ota, go_ota, i_trim0, the bit weights |
| devices | the eight quad devices of the core's netlist, with their own sizes and junctions, swept in gate and drain with the source at 0.8 V | k, vt0, n, k_slope of each device |

A and B are read by name in the open deck. The bench finds them, and the quad devices, in the
netlist that signoff gives, whether the core is extracted or a schematic. r_y is the drop from the
y source to the quad drains over the current through the 100 Ω source resistors. The parameters
are written to `model_parameters.json` in the run's folder. The bench then runs the SAR's search
on the model and the model's grid, and prints agreement_pct, the largest pointwise difference of
the error against each grid's own best-fit k·x·y. The two gains must agree within 10 %, so a
model with a swapped sign or a factor of 2 fails rather than agreeing on its residuals.

vt0 and n are an effective pair. With the source held at 0.8 V they fit the threshold at the
operating point and the curvature in Vds, and neither is a physical zero-bias value. The printed
vov_in and vov_out are the model's own, a device's conductance at zero Vds over its K.

## Results

`signoff sim signoff/kerquad.toml model --corner CORNER -j 1`, extracted core, at commit 2ee771d
(f2ecd27 and 9e23dcd gave the same static figures):

| Corner | agreement_pct | Model err_pct | Model gain_k | Transistor err_pct | Transistor gain_k | T | Evaluations |
|---|---|---|---|---|---|---|---|
| tt | 0.1237 | 0.868 | 4.082 | 0.974 | 4.090 | 4.42 | 5.54 M |
| ss_cold | 0.1541 | 0.989 | 3.986 | 1.114 | 4.011 | 4.91 | 5.41 M |
| ff_hot | 0.1082 | 0.779 | 4.235 | 0.880 | 4.239 | 5.12 | 4.74 M |

The transistor grid is the static bench's at the corner's own temperature, and its err_pct
equals static.err_pct there. The loop deck holds about 87 % of the evaluations (11,013 Newton
iterations of 436 MOSFETs at tt). ngspice's analysis time was 28.9, 24.6 and
21.2 s, and each `signoff sim` call took 117, 107 and 94 s of CPU, with other runs sharing the
machine. At ss_cold the largest differences sit at the corners of the grid, where x and y are both at full scale.

With the plan's quads (K_o = 74 µA/V², K_i = 2.7·K_o, n = 1.275, 0.45 and 0.58 V of overdrive,
no follower or switch error) the equations leave 0.426 %FS at T = 2.4 and 0.106 %FS at T = 24
after the best fit. The design review estimated 0.43 and 0.08 %FS. With T near 10⁵ the error
vanishes, body factor included, because A and B then stay equal.

## Mismatch draws

`make draws` runs the model bench at tt and 200 draws of both calibrations through the model
(`kerquad/draws.py`, seed 1). The sigmas come from the block benches where they have samples.

| Source | Sigma | From |
|---|---|---|
| comparator offset | 2.43 mV | cmp_mc, 30 seeds at tt (note on the comparator's input offset) |
| x-equivalent offset of the followers and quad_in | 5.8 mV, split equally between the two followers | xeq_share (note on the x-equivalent offset) |
| DAC bits | √((2.1e-5 + 2·1.6e-5)/2^k) of bit k, 1.1 % of the half bit | dac_mc, 30 samples (note on the DAC unit grouping) |
| OTA output offset | 5.61 mV, 1.70 µA at the folding nodes | ota_mc, 30 seeds at tt, referred through the model's loop (below) |

The x step is 2.03 mV of output a code at Yref = 264.2 mV (x trim block bench).

### OTA offset

The OTA bench (`benches/blocks/ota_mc.sp`) closes the core's loop around the schematic OTA and
CMFB at x = y = 0, with the trim currents balanced as at code 31.5. Only the OTA and the CMFB draw
mismatch. The quads are kit devices of their cells' sizes, and they, the bias mirrors and the trim
mirrors carry mm_ok=0. The gate levels, bias currents and DAC current are those of
`benches/core.sp` at each corner, and the outputs carry 10 pF each. One operating point is read a
seed, and the last seed is read again with 1 µA moved from trimm to trimp. The loop is in
`ota_mc_loop.spice`, and `ota_mc.sp`, `ota_mc_ss.sp` and `ota_mc_ff.sp` set each corner's
libraries and levels around it. All runs are `scripts/ngrun` at commit 8543620, seeds 1 to 30,
schematic, and the three decks printed the same figures at commit aedcd83:

| Corner | Output sigma | Mean | Output per µA of trim | Sigma at the folding nodes |
|---|---|---|---|---|
| tt, 3.3 V, 27 C | 5.03 mV | 0.39 mV | 2.96 mV | 1.70 µA |
| ss, 3.0 V, -40 C, slow passives | 3.60 mV | 0.21 mV | 2.72 mV | 1.33 µA |
| ff, 3.6 V, 85 C, fast passives | 6.45 mV | 0.65 mV | 2.93 mV | 2.20 µA |

The CMFB adds nothing to the differential offset. Copies of the tt deck that left mismatch on
one group of devices at a time (at commit 8543620, not kept) gave 4.11 mV for the input pair,
1.74 mV for the folding sinks and 0.23 mV for the cascode current sources. With the kit's PMOS
width and length draws set to zero the input pair gave 1.56 mV. Most of the sigma is therefore
the 3 nm length draw of the 0.5 µm input pair, which the kit shares between all 40 fingers of the
device, so it is pessimistic (kit notes). Every corner is above the plan's bound of 3.5 mV, ss
only just.

The draws take the OTA's offset as a current and refer it through the model's own loop. At tt the
model gives 3.30 mV of output a µA at the folding nodes, and the extracted chain gives 3.22 mV
(the model bench's loop deck of the run below, read at codes 31 and 32, not kept). The bench's
schematic loop gives 2.96 mV. OTA_OUTPUT_MV is therefore 1.70 µA times 3.30 mV/µA, or 5.61 mV of
differential output.

### Results

`make draws` at commit 4b8c8cf printed the figures below (tt, extracted core, 200 draws, seed 1).
The same parameters with the former 3.5 mV (draws.py of commit 8543620) gave the figures of
commit 9e23dcd exactly, and the last column is theirs.

| Figure | Mean | Sigma | 99th percentile | Worst of 200 | Worst with 3.5 mV |
|---|---|---|---|---|---|
| offset_raw | 4.68 mV | 3.69 mV | 16.6 mV | 20.4 mV | 12.9 mV |
| offset_cal | 0.315 mV | 0.225 mV | 0.796 mV | 0.872 mV | 0.886 mV |
| search headroom | 27.7 codes | 2.2 codes | | 17 codes | 22 codes |
| x search headroom | 28.1 codes | 2.0 codes | | 21 codes | 21 codes |
| static error with mismatch | 0.700 %FS | 0.127 %FS | 0.995 %FS | 1.057 %FS | 1.068 %FS |
| gain_k | 4.082 | 0.005 | | | |

No draw exceeded 2 %FS, 4 mV or 2 codes of headroom. Every offset search kept 17 codes or more
from the ends, so the range still covers the OTA's and the comparator's offsets together with a
wide margin. The model has no settling, noise or release step, so its offset_cal is lower than
the cal bench's, and the draws do not stand in for static_mismatch.

## Noise

`output_noise` integrates each block's output noise density over 1 kHz to 1 MHz and adds the
blocks in power. The loop deck runs .noise on the differential output with x = 0 and y at full
scale, where the x followers' noise reaches the output, and the bench books every device's
contribution to its block by its instance path. The blocks must add up to ngspice's total output
density, or the bench fails. ngspice's devices are silent in transient, so this is an estimate
from .noise, as the noise bench's is. Both states below are at tt, 27 C.

| Block | x = 0, y at full scale | x at full scale, y = 0 | Budget |
|---|---|---|---|
| x followers | 97.4 µV | 0.03 µV | 50 µV |
| both quads | 70.1 µV | 69.3 µV | 80 µV |
| OTA and CMFB | 35.1 µV | 34.0 µV | 50 µV |
| switches and x trim | 23.8 µV | 0.9 µV | 30 µV with the rest |
| trim DACs | 6.8 µV | 3.5 µV | |
| bench source resistors | 5.8 µV | 1.9 µV | |
| bias and servo | 0.4 µV | 0.2 µV | |
| total | 127.6 µV, 62.83 dB of dynamic range | 77.3 µV, 67.18 dB | 112 µV |

The same bench gave 101.1 µV (64.86 dB) at ss_cold and 155.1 µV (61.14 dB) at ff_hot.

These are from `signoff sim signoff/kerquad.toml model --corner tt -j 1` at commit 2ee771d
(extracted core, 5.54 million device evaluations, 28.9 s of analysis). The
noise bench at the same point (`signoff sim signoff/kerquad.toml noise --corner tt --at temp=27
-j 1`) gave 127.5 µV and 62.84 dB for x = 0, y at full scale. The x followers take twice their
budget, and the total stays inside the 177 µV that the dr row allows.

The second column is not printed by the bench. It comes from a copy of the loop deck of the
`make draws` run at commit 4b8c8cf (extracted core, tt, 27 C, not kept), with the code at 31.5 and
.noise run at both states in turn, as in the noise bench, and booked by the bench's own functions.
Its first state gave the bench's figures to the last digit. With y at zero the x path is silent, and the quads and the
amplifier make up nearly all of the noise. The bench runs only the first state, because a second
.noise needs its own operating point (about 2,100 Newton iterations with gmin stepping), which adds
5.9 s of CPU to every corner of the bench.
