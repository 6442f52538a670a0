# Merged extraction of the core

The benches simulate the drawn core through build/extract/core.spice, which `make extract` (part
of `make all`) writes with Magic. The script layout/extract.tcl reads build/layout/core.gds,
flattens the core into one cell, takes its port order from the core subcircuit in spice/core.spice
and extracts it with the settings of the sign-off pex (capacitance only, flat, every coupling
capacitor kept), plus `ext2spice merge aggressive`. Parallel fingers of one device then become one
kit device with m equal to its finger count. The netlist is used as Magic writes it.
signoff/kerquad.toml and signoff/core.toml give it as the core's `extracted` netlist, so signoff
matches it against the schematic before a bench reads it. The swapped_gates fault builds with
`make extract`, which rebuilds the GDS and then this netlist.

The core is flattened before extraction because a trial extraction by hierarchy gave some merged
devices zero drain or source area where two generator cells share a diffusion, and the kit's
wrapper replaces a zero area by its own estimate. Without the merge, the flat extraction gives
exactly the devices and junction areas of the sign-off pex.

## Counts

From `signoff extract signoff/core.toml`, at commit f9d2dab for the finger-by-finger netlist and
at commit 91ef416 for the merged one, and from `python3 scripts/profile.py cal --corner tt` at
commit 91ef416.

| | Finger by finger | Merged |
|---|---|---|
| MOSFETs in the core | 256 | 53 |
| cap_cmim | 2 | 2 |
| Capacitors | 395 | 412 |
| Wiring capacitance | 2441.1 fF | 2441.1 fF |
| MOSFETs in the cal bench | | 720 |
| Circuit equations of the cal bench | | 5618 |

netgen matches the merged netlist uniquely against the schematic. Of the 53 devices, 9 are
dummies.

## Figures

Merged runs at commit 91ef416. The finger-by-finger runs are the same commands on a copy of
commit f9d2dab built with `make netlists layout rtl`. All are nominal runs at tt.

| Figure | Command | Finger by finger | Merged |
|---|---|---|---|
| offset_cal_mv | `signoff sim signoff/kerquad.toml cal --corner tt --samples 0` | | 0.863857 |
| grid_err_pct | same run | | 0.948897 |
| trim_code, xtrim_code | same run | | 32, 32 |
| t_cal_us | same run | | 13.8013 |
| err_pct | `signoff sim signoff/core.toml core --corner tt` | 0.598526 | 0.598533 |

The profile of the cal run at tt on the merged netlist gave 78 256 Newton iterations, 19 580
accepted and 5 082 rejected time points, 56.3 million device evaluations, and 413.8 s of analysis
of which 323.5 s was device load and 48.7 s factoring.

The core bench's err_pct agrees within 1e-5 %FS. The AC figures do not, and the cause is not the
merging. The sign-off pex writes pre_layout=0 on every MOSFET, and Magic writes no pre_layout, so
the merged devices take the kit's default of 1. The kit then adds its pre-layout estimate of
overlap (lov 10 nm longer) and outer fringe (cfrw) capacitance on top of the extracted wiring. We
checked this with a copy of the merged netlist that had pre_layout=0 appended to each MOSFET line.
That copy served only this comparison and is no part of the flow.

| Figure at tt | Temperature | Finger by finger | Merged | Merged, pre_layout=0 |
|---|---|---|---|---|
| pm_dm | -40 C | 90.062 deg | 86.143 deg | 90.063 deg |
| pm_dm | 27 C | 90.022 deg | 86.110 deg | 90.022 deg |
| pm_dm | 85 C | 89.026 deg | 84.975 deg | 89.027 deg |
| fc_dm | 27 C | 3.2272 MHz | 3.1639 MHz | 3.2271 MHz |
| pm_cm | 27 C | 80.336 deg | 80.173 deg | 80.336 deg |
| bw_x | -40 C | 3.2614 MHz | 3.3839 MHz | 3.2614 MHz |
| bw_x | 27 C | 2.8406 MHz | 2.9398 MHz | 2.8406 MHz |
| bw_x | 85 C | 2.5448 MHz | 2.6332 MHz | 2.5448 MHz |
| bw_x_low_supply | 85 C, 3.0 V | 2.5268 MHz | 2.6134 MHz | 2.5268 MHz |

The stb rows come from `signoff sim signoff/kerquad.toml stb --corner tt -j 1` and the bw rows
from `signoff sim signoff/kerquad.toml bw --corner tt -j 1`. With pre_layout=0 the merged
netlist gives the finger-by-finger phase margins within 0.001 deg and the same bandwidths. As
Magic writes it, pm_dm falls by 4 deg and bw_x rises by 3.5 %. Both rows keep a wide margin to
their limits (55 deg, 1 MHz), but they are judged with the kit's pre-layout capacitance added,
and this stays open on the pending list (merged_pre_layout) until the sign-off applies the same
pre_layout to a given netlist.

## Dummies and junction areas

We compared the merged netlist with the same flat extraction run without the merge (the script of
commit d0c802c with its merge line left out, not kept). The merged devices print the drain and
source area of one finger, and m multiplies them. Every active device keeps its total area except
the tail source XMP1, whose two outer strips on tail are wider than the inner ones. Its merged
device has 5.1 µm² and 34.6 µm less junction on tail, against more than 300 µm² of the input
pair's own source junction there.

The dummies still carry the tap ring as source area, as seen in the finger-by-finger netlist, and
m now repeats it:

| Dummies | Terminals | m | as | ps |
|---|---|---|---|---|
| 4/4 µm PMOS rows | all on vdda | 8 | 374.74 µm² | 2.0648 mm |
| input pair | all on tail | 2 | 382.12 µm² | 2.4463 mm |
| CMFB load mirror | all on vss | 2 | 528.36 µm² | 2.9468 mm |
| folding sinks | all on vss | 2 | 0 (kit estimate) | 0 |
| CMFB input pairs | all on t1, all on t2 | 2 each | 33.56 µm² | 186.2 µm |
| OTA bias mirror | nbs, body vss | 2 | 6.45 µm² | 55.3 µm |
| CMFB bias mirror | nbs, body vss | 2 | 6.58 µm² | 55.1 µm |

Where every terminal is on one net the junction never sees a voltage, so the area changes no
figure. The bias mirror dummies are different, since their body is vss.
Merged, they carry about 6 µm² and 50 µm more nbs junction than finger by finger, where the
second finger had zero area and took the kit's estimate. XMB3 holds nbs at vss while the core is
enabled, so this junction only loads nbs after en falls.

Merging also joins the quads' dummies, four of 10.2 µm and four of 4 µm on vss, into one device of
w = 10.2 µm and m = 5.56863.
