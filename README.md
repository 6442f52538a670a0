# kerquad

kerquad is a self-calibrating four-quadrant analog multiplier macro on IHP SG13G2. It computes
vo = G·vx·vy/vz with two long-channel sg13_hv NMOS quads in triode around a fully differential
folded-cascode OTA, and it nulls its own output offset and its x-input offset at every enable. It
is the nonlinear element of a continuous-time co-processor, where it closes PID and small ODE
loops without an ADC in the path. The analog supply is 3.0 to 3.6 V on sg13_hv devices, the
calibration logic runs at 1.2 V on sg13g2_stdcell, and the temperature range is -40 to 85 C.

```
 xp,xm --[sw]--[lsx x]--+             +----------------- core (drawn) -----------------+
          x trim -> nd -+             |  quad_in --a,b--> ota + cmfb --> outp,outm ----+--> 10 pF each
 yp,ym --[swy]---------+------------->|     ^ a,b <-- quad_out <-- fbp,fbm <-----------+
   +-- y reference (xcal) in the x phase                                               |
 zp,zm ---------[ls z]--------------->|  folding nodes <-- dac (6 bit) <-- trim        |
 vcm -------------------------------->+------------------------------------------------+
 bias (constant-gm, rppd, start-up, absolute current threshold) --> currents to every block
 lsbias (shift servo, in-regulation flag) --> follower currents of the x and z followers
 outp,outm --[exchange]--> cmp --> lsdn --> SAR (1.2 V) --> lsup --> trims, cal, swap, strobe,
                                                                     reference, core_en
```

Full-scale inputs are 250 mV differential on x and y, and with vz = 0.5 V they give 250 mV
differential at the output. At enable the SAR waits for bias_ok, shorts the x and y inputs to
vcm, and searches the 6-bit offset trim twice with the comparator inputs exchanged. It then drives
y to +Yref and -Yref from an on-chip reference with x still at vcm and searches a 6-bit x trim at
each. Each pair of codes c1, c2 is applied as c1 + c2 + 1 in half steps through a half-weight
bit of its DAC, within half a step of the two searches' mean crossing, and the inputs are
released 138 cycles (13.8 µs) after en. The core (OTA, CMFB and both quads) is drawn in Magic,
and every bench simulates Magic's extraction of it with parallel fingers merged (`make extract`). The design notes are in `doc/`, the review findings in
`doc/design_review.rst` and the design failures met so far in `doc/notes/`.

## Results

Every figure below was printed by `signoff run signoff/kerquad.toml` from `.ci/run` on a clean
clone of commit e86a232 with an empty HOME (SIGNOFF PASS for kerquad and for core, 59 minutes
for the whole of CI on 8 cores), at the corners tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C) and
ff_hot (ff, 3.6 V, 85 C). That commit adds estimated wire loads inside the up shifter and on vcm
(note on the not-a-number stop of dac_disable). The clean-clone run of commit bd773b1, without
them, printed the same worst figures to the fourth digit; the largest change of any of the 247
values was 0.03 %, in offset_cal of one ss_cold sample. The clean-clone run of commit 8933e8b,
which changes only documents, printed the same 247 values to the last digit. Every bench simulates the extracted core (OTA, CMFB and both quads, parallel fingers merged) with the other
blocks as schematics carrying estimated wire loads, so signoff labels the figures "on the
schematic". The worst value over the corners, temperatures and mismatch samples that the row asks
for is given, and the project's own rows follow the locked ones.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt | ≤ 2 %FS | 0.3683 %FS | tt | met |
| function | ≤ 2 %FS | 0.3728 %FS | ff_hot | met |
| offset_cal | ≤ 4 mV | 0.8003 mV | tt sample 6 | met |
| offset_raw | reported | 6.282 mV | tt sample 1 | reported |
| t_cal | ≤ 15 µs | 13.8 µs | tt | met |
| power | ≤ 1.5 mW | 1.352 mW | tt | met |
| static_err | ≤ 2 %FS | 1.114 %FS | ss_cold temp=-40 | met |
| static_mismatch | ≤ 2 %FS | 1.275 %FS | tt sample 6 | met |
| bw_x | ≥ 1 MHz | 2.116 MHz | ss_cold temp=85 | met |
| pm_dm | ≥ 55 deg | 80.69 deg | ff_hot temp=85 | met |
| pm_cm | ≥ 55 deg | 79.55 deg | ff_hot temp=-40 | met |
| dr | ≥ 60 dB | 60.83 dB | ss_cold temp=85 | met |
| ls_stability | ≤ 10 % | 6.707 % | ff_hot temp=85 | met |
| bias_startup | ≥ 1 | 1 | tt | met |
| model_agreement | ≤ 0.3 %FS | 0.1541 %FS | ss_cold | met |
| logic_bench | ≤ 0 | 0 | RTL, no corner | met |
| logic_reset | ≤ 0 | 0 | RTL, no corner | met |
| flow_setup_slow | ≥ 0 ns | 9.718 ns | routed block | met |
| flow_hold_slow | ≥ 0 ns | 0.3899 ns | routed block | met |
| flow_setup_fast | ≥ 0 ns | 9.886 ns | routed block | met |
| flow_hold_fast | ≥ 0 ns | 0.1267 ns | routed block | met |
| flow_route | ≤ 0 | 0 | routed block | met |
| thd | ≤ -46 dBc | -52.92 dBc | ss_cold | stretch, met |
| drift | ≤ 2 mV | 0.5616 mV | tt sample 3 | stretch, met |
| *project's own* | | | | |
| search_headroom | ≥ 2 codes | 22 codes | ff_hot sample 1 | met |
| xsearch_headroom | ≥ 2 codes | 27 codes | tt sample 5 | met |
| rating | ≤ 3.63 V | 3.627 V | ff_hot | met |
| rating_cold_high | ≤ 3.63 V | 3.626 V | ss_cold vdd=3.6 | met |
| cascode_headroom | ≥ 250 mV | 258.2 mV | ff_hot temp=85 vdd=3.0 | met |
| sink_headroom | ≥ 350 mV | 377.8 mV | ss_cold temp=85 vdd=3.0 | met |
| bw_x_low_supply | ≥ 1 MHz | 2.116 MHz | ss_cold temp=85 vdd=3.0 | met |
| static_err_low_supply | ≤ 2 %FS | 0.9483 %FS | ss_cold temp=85 vdd=3.0 | met |
| ls_stability_low_supply | ≤ 10 % | 6.846 % | ff_hot temp=85 vdd=3.0 | met |
| dac_disable | ≤ 3.63 V | 3.611 V | ss_cold vdd=3.6 | met |

The three planted faults of the kerquad configuration were caught in that run (faults, 3 of 3).
startup_gate fails bias_startup, no_inversion fails logic_bench, and quad_half_width, which draws
quad_in's M1 at half width in both the schematic and the layout script, fails static_err. On a
copy of commit 700d222 with that patch applied, `signoff sim signoff/kerquad.toml static --corner
tt -j 1` read static_err = 58.73 %FS at 27 C against its limit of 2 %FS (note on the half-width
quad_in fault).

pm_dm fell from 85.41 to 80.69 deg and bw_x rose from 2.048 to 2.116 MHz when the benches moved to
Magic's merged extraction of the core. Magic writes no pre_layout flag, so the kit adds its own
pre-layout estimate of overlap and fringe capacitance on top of the extracted wiring, where
signoff's own extraction sets pre_layout=0 (note on the merged extraction).

signoff/core.toml judges the drawn core alone: zero DRC errors, an LVS match, capacitance-only
extraction and core_static met (0.60, 0.78 and 0.50 %FS at tt, ss_cold and ff_hot), and its
planted fault (the output quad's gates exchanged in the layout script) fails lvs.

The SAR goes through the kit's stock OpenROAD flow (`make flow`, configuration and SDC in
`flow/`), and the flow bench times the routed block in OpenSTA with the flow's extracted
parasitics, once with the slow Liberty (1.08 V, 125 C) alone and once with the fast one (1.32 V,
-40 C), under the SDC's 5 % derate. The flow rows above are those slacks. The detailed router
ended with 0 violations. The block has 462 standard cells (52 flip-flops) with 6,369 µm² of cell
area on a die of 167.4 by 167.4 µm, and `make flow` took 122 s of wall time on two cores at commit
abed2f7. The setup slack is that of the 10 ns bound on en and bias_ok into their synchronisers.
The comparator's decision, which arrives 50 ns after the clock edge in the SDC, keeps 48.7 ns at
the slow corner.

The datasheet in `doc/datasheet.md` lists the figures per corner. `scripts/plots.py` draws
`doc/img/static_tt.png`, `calibration_tt.png`, `x_path_tt.png` and `noise_tt.png` from the raw files
of `make plots` (signoff sim at tt) at commit 42905d0. `doc/img/core_layout.png` is
drawn from the current GDS by `scripts/layout_png.py`.

## Open items

What is not built yet or not met is listed in `signoff/pending`:

- the OTA's output offset sigma over 30 seeds (ota_mc), 5.03 mV at tt and 6.45 mV at ff, above the
  plan's 3.5 mV, while the mismatch draws keep 17 codes of search headroom (`doc/model.md`)
- two block-bench cases at the crossings (`doc/crossings.md`): the shift servo's overdrive at
  ss, -40 C, 3.0 V, which leaves the quads 2 and 22 mV short of their 0.15 V triode margin, and
  the comparator's decision delay at ss, 85 C, 3.0 V (22.4 ns against 20 ns, every decision
  right)
- DC, AC and noise benches whose controls come through the up shifters, which three attempts
  could not make converge to the right state
- the CPU time of the benches: a cal run at tt takes 52.5 million device evaluations against the
  35.9 million of its budget, after three recorded cuts, and CI 47 to 105 minutes, by the host,
  against the 30-minute aim (note on bench cost)
- the crossing runner, which judges block benches by criteria of its own where signoff should
  (review of the drawn core, G4)
- the comparator's offset sigma over 30 seeds, 2.43 to 2.78 mV, above the 2.07 mV that the trim
  range was planned with (note on the comparator's input offset)
- signoff's use of Magic's merged extraction, to which the kit adds its pre-layout capacitance
  estimate (a tool item, note on the merged extraction)

Also not done: the up shifter carries estimated wire loads on its internal nets, and every net
between blocks carries one, but the other cells that are not drawn have none on their internal
nets yet (note on the not-a-number stop of dac_disable).

The calibration with an offset placed near each end of the trim range is a longer sweep outside
CI, `make cal-ends` (`benches/cal_ends.toml`), and its results are in the note on the offset near
the ends of the trim range. `make draws` runs 200 mismatch draws of the calibration through the
error model, and `doc/model.md` gives the model, its bench and the draws' results.

## Sign-off

`signoff` is a required tool of this project. It runs the benches listed in
`signoff/kerquad.toml` at every corner and holds each figure to the locked limits in
`signoff/kerquad.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also lists
the parts of the specification that are not built yet. CI (`.ci/run`) builds everything from
source, runs the tests and the whole sign-off, and prints `signoff/pending`.

## Running

Set up the Python package, build the netlists and the SAR, and run the main bench at tt:

```
python3 -m venv build/venv && build/venv/bin/pip install ".[test]" && export PATH=$PWD/build/venv/bin:$PATH && make all && signoff sim signoff/kerquad.toml whole --corner tt
```

Take the SAR through the kit's OpenROAD flow in `$FLOW_HOME` into `build/flow` (about two
minutes), and time it at both stdcell corners:

```
make flow && signoff sim signoff/kerquad.toml flow
```

Run the tests of the measurement code:

```
make test
```

The machine must have ngspice 45 with OSDI and XSPICE, Icarus Verilog, xschem, the IHP kit in
`$PDK_ROOT`, and OpenROAD, Yosys and OpenROAD-flow-scripts in `$FLOW_HOME`. The measurement code reads ngspice raw files with spicelib.

## CPU time

Analysis time of one run as ngspice prints it (`scripts/profile.py BENCH --corner tt`, one
thread, nominal devices, at commit e86a232, five or six runs sharing the machine), and the device
evaluations of that run (Newton iterations times MOSFETs), which do not depend on the machine's
load. The budgets are the plan's. The note on bench cost has the full profiles, before and after.

| Bench | Rows | Analysis time | Evaluations | Budget | Runs in CI, their summed wall time |
|---|---|---|---|---|---|
| cal | offset_cal, offset_raw, t_cal, power, static_mismatch, search_headroom, xsearch_headroom | 358 s | 52.5 M | 150 s, 35.9 M | 33, 23,911 s |
| whole | function_tt, function, rating, rating_cold_high | 354 s | 50.6 M | 90 s | 4, 3,189 s |
| startup | bias_startup | 292 s | 44.3 M | 30 s | 3, 2,457 s |
| dac_disable | dac_disable | 108 s (at ss_cold, 3.0 V) | 17.0 M | | 1, 275 s |
| thd | thd | 55 s (at -40 C) | 8.9 M | 60 s | 3, 669 s |
| stb | pm_dm, pm_cm | 23 s | 3.9 M | 10 s | 9, 449 s |
| ls | ls_stability, ls_stability_low_supply | 21 s | 3.3 M | 10 s | 10, 521 s |
| noise | dr | 17 s | 3.0 M | 10 s | 9, 364 s |
| static | static_err and its crossing rows | 8 s for the grid | 1.2 M | 20 s | 11, 875 s |
| bw | bw_x, bw_x_low_supply | 6 s | 1.0 M | 5 s | 11, 131 s |
| model | model_agreement | 28.9 s (117 s of CPU for the call, at commit 2ee771d) | 5.54 M | | 3, 874 s |
| logic | logic_bench, logic_reset | Icarus, 1.5 s of CPU for the call | | | 1, about 1 s |
| flow | the five flow rows | OpenSTA on the routed block, 2.0 s of CPU for the call | | | 1, about 1 s |
| drift | drift | | | | 5, 598 s |

The sign-off makes 33 cal runs (three corners, ten mismatch samples each and the nominal run), so
the cal bench holds most of its time. The main bench, whole, takes about six minutes at tt. The
whole of CI took 53 minutes at commit e6cf85f and 105 minutes at commit c46ab73 (96 of them in
the kerquad spec group), 46 minutes (2,747 s, 41 of them in the kerquad spec group) at commit
8b76fc8, 51 minutes (3,062 s, 45 in the kerquad spec group) on a clean clone of commit dccd0cb
with an empty HOME, 69 minutes (4,145 s) on a clean clone of commit 0f3e041, which added the model
bench, with another sign-off holding two cores for five minutes, and 63 minutes (3,787 s) on a
clean clone of commit bd773b1, and 59 minutes (3,514 s: 49 minutes in the kerquad spec group,
347 s in its faults check) on a clean clone of commit e86a232. The clean-clone run of commit 8933e8b (empty HOME,
otherwise idle 8-core machine), with the circuit and decks of e86a232 and the same values, passed
in 47 minutes (2,849 s: 38 minutes in the kerquad spec group, 396 s in its faults check and 123 s
in `make flow`), so the 12 minutes between those two runs are the machine's, not the design's.
On an otherwise idle 8-core Intel Xeon host at 2.0 GHz, the clean-clone runs of commits 14378de
and 4380d5c, which change only documents, passed in 105 minutes (6,305 s: 88 minutes in the
kerquad spec group, 700 s in its faults check, 245 s in `make flow`) and 99 minutes (5,949 s: 82
minutes, 719 s, 232 s), and the values.csv of each gives the same datasheet table. The last column
is read from the times of the run folders of the run of 4380d5c, eight runs at a time; in the
run of 8933e8b the cal runs added up to 11,825 s. CI runs
`make flow` once before the sign-off, so the flow bench only times the routed block. The model,
logic and flow rows were measured apart: the model bench with `signoff sim signoff/kerquad.toml
model --corner tt -j 1` (`doc/model.md`), and the logic and flow benches with `signoff sim` at
commit 0eb9f32 under `/usr/bin/time`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | leaf blocks as xschem schematics, netlisted by `make netlists` |
| `spice/` | the levels above: `core.spice` and `kerquad.spice` |
| `layout/` | the Magic scripts that draw the core (`make layout`) and extract it with parallel fingers merged (`make extract`, which puts the extracted capacitors in one fixed order with `scripts/sort_caps.py`) |
| `scripts/` | generators of bench inputs and pictures, and the datasheet table |
| `rtl/` | the SAR in SystemVerilog and its co-simulation shell |
| `flow/` | the SAR's configuration and SDC for the kit's OpenROAD flow (`make flow`) |
| `benches/` | sign-off benches; `benches/blocks/` holds the block benches |
| `kerquad/` | measurement code used by the benches' post scripts |
| `tests/` | tests of the measurement code; `tests/cases/` holds their inputs, `tests/logic/` the SAR's bench and reset test, `tests/faults/` the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
