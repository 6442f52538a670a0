# Core layout

The core (ota, cmfb, quad_in and quad_out) is drawn as one cell, core, by the Magic Tcl script
`layout/core.tcl`, which `make layout` runs with the kit's Magic technology. Every transistor and
both Miller capacitors come from the kit's generators (sg13_hv_nmos, sg13_hv_pmos, cap_cmim), and
the script places and wires them. The GDS is written to build/layout/core.gds. The sizes are those
of the schematics, kept in one table at the top of the script, one line per device.

![core layout](../img/core_layout.png)

## Floorplan

The devices sit in one column of rows, 82 µm wide. A row holds one or more generator arrays,
each in its own tap ring or several in one ring, with every finger wired on its own, so that two
devices can share one diffusion and be interdigitated. Gate contacts are on the top side only.
Gates rise on Metal2 to Metal3 lines above the fingers, and the strips drop on Metal2 to Metal3
lines below them. Every Metal3 line runs east to the Metal4 trunk of its net. In a row of several
arrays every line starts at the west end of the row, so that the two nets of a pair get lines of
the same length. The 35 trunks stand side by side east of the column at a 1.4 µm pitch, with a and
b, outp and outm, and fbp and fbm on neighbouring trunks. Each port is labelled on Metal4 at the top
end of its trunk, and fbp and fbm have trunks of their own apart from outp and outm.

From the bottom of the column:

| Row | Devices | Drawn as |
|---|---|---|
| quad_in, quad_out | XM1 to XM4 of each quad | 2 by 2 common centroid, four dummies |
| input pair | XMI1, XMI2 | 80 fingers of 20/0.5 µm, ABBA in units of two, one well on tail |
| tail source | XMP1 | 16 fingers of 17/4 µm |
| branch sources | XMP2, XMP3 | two rows of seven units of two 4/4 µm fingers, one row the mirror of the other |
| vbp diode and its copy | XMP0, XMP4 | four 4/4 µm fingers ABBA on one diffusion, dummies on diffusions of their own |
| PMOS cascodes | XMP6, XMP7 | ABBA of units of two 7/1 µm fingers, each unit in a well of its own |
| vbn source | XMP5 | one finger |
| Miller capacitors | XC1, XC2 | 32 by 32 µm cap_cmim, top plates on outp and outm |
| folding sinks | XMN1, XMN2 | 24 fingers of 5/2 µm, ABBA in units of two |
| NMOS cascodes | XMN3, XMN4 | ABBA of units of two 10/1 µm fingers, each unit in a ring of its own |
| OTA bias mirror | XMB1, XMB4 | six 1/2 µm fingers in units of two, MB1 MB4 MB1 |
| OTA enable, bias and clamps | XMB3, XMB5, XMB6, XMD2 to XMD5 | one row each |
| CMFB bias mirror | XMB1, XMB2 | eight 1/4 µm fingers, ABBA in units of two |
| CMFB sources | XMP1, XMP2, XMP0 | units of two 4/4 µm fingers, P1 P2 P0 P2 P1 |
| CMFB input pairs | XMA and XMB on t1, XMC and XMD on t2 | one unit of two 1/4 µm fingers each, one row and one well for each pair |
| CMFB load mirror | XMN1, XMN2 | eight 1/4 µm fingers, ABBA in units of two |
| CMFB enable and clamp | XMB3, XMD1 | one row each |

Every matched row of the OTA and the CMFB ends in one dummy finger of its own size at each end,
22 dummies in all. A dummy has every terminal on the rail that the ends of its row sit on (tail,
vdda, vss, t1, t2, and nbs of each bias mirror). Where that rail is also the ring's net, the dummy
gate rises on Metal2 to the top of the ring. The dummies of the two bias mirrors sit on nbs over
a ring on vss, so their gates take a Metal3 line of their own. LVS drops every dummy, since its
drain and source are shorted, as it drops the quads' dummies on vss. The extracted netlist keeps
them, switched off.

The cell is 133.2 by 431.7 µm (57 525 µm², the figure core.area_um2), down from 133.2 by
492.2 µm (65 584 µm²) at commit 269d7d0. Each cascode pair and each bias mirror now takes one row
instead of two. Most of the area is still the column height, since every small bias device takes
a full row.

## Matching

- Each quad has a on one diagonal and b on the other (top row XM1 and XM3 on their shared yp strip,
  bottom row XM4 and XM2 on ym), so a linear gradient in x or y cancels in a − b. The gp gates form
  the left column and the gm gates the right one. A dummy of the same size closes each row end, with
  every terminal on vss.
- The input pair repeats ABBA ten times along one diffusion, so both devices have the same
  centroid. Its well is tied to tail as in the schematic.
- The branch sources, the folding sinks, the CMFB sources and the three 1:1 mirrors (XMP0 and
  XMP4, the CMFB bias mirror, the CMFB load mirror) have a common centroid along their row. The
  OTA bias mirror (2:1) has XMB4 at the centre of XMB1.
- XMP0 and XMP4 keep the 4 µm fingers of the branch sources, so the vbp mirror ratio into XMP2 and
  XMP3 holds. Alternating single fingers that share their vdda strips puts vbp on both ends, so the
  two dummies stand on diffusions of their own, 0.6 µm from the array, in the same ring.
- XMN3 and XMN4 have different sources, and XMP6 and XMP7 have their bodies on pp and pm, so
  neither pair can share a diffusion or a well. Each pair is drawn ABBA as four units of two
  fingers, with the drain on the outer strips and the source (trimp, trimm, pp, pm) on the shared
  middle strip, so each folding node keeps two strips as before. The PMOS wells are tied to the
  pp and pm lines themselves. The strip lines run from the array down in the order source, outp,
  outm, source, so outp and outm each have one neighbour of their own pair and one source line.
- The CMFB input pairs keep one unit of two fingers per device (AABB), because a common centroid
  with the tail on both ends would take eight fingers of 0.5 µm. Their mismatch moves only the
  common-mode level.
- The tail source XMP1 copies the vbp diode 34:1 with 17 µm fingers and stays a row of its own.
  Drawing it with XMP0 would take 68 fingers of 4 µm.

## What extraction added

Magic extracts capacitance only (signoff pex, 2441 fF of wiring in all, the figure
core.wiring_fF). The totals below add every coupling capacitor of the net, from `signoff extract
signoff/core.toml core` at commit 269d7d0 (before) and at commit 0da1ff5 (after).

| Net | Before | After | Of which to vss, after | Largest other term, after |
|---|---|---|---|---|
| a | 137.6 fF | 137.6 fF | 17.7 fF | 62.8 fF to tail |
| b | 139.8 fF | 139.5 fF | 15.9 fF | 65.2 fF to tail |
| outp | 99.8 fF | 112.2 fF | 32.9 fF | 39.4 fF to outm |
| outm | 109.1 fF | 121.3 fF | 24.4 fF | 39.4 fF to outp |
| fbp | 87.8 fF | 80.2 fF | 8.5 fF | 24.2 fF to fbm |
| fbm | 92.1 fF | 84.0 fF | 6.9 fF | 24.2 fF to fbp |
| trimp | 252.2 fF | 244.0 fF | 22.6 fF | 109.5 fF to tail |
| trimm | 247.2 fF | 239.5 fF | 15.1 fF | 118.9 fF to tail |
| cmc | 186.3 fF | 178.3 fF | 108.4 fF | 26.0 fF to nf |
| pp | 80.7 fF | 69.2 fF | 6.8 fF | 21.7 fF to pm |
| pm | 85.0 fF | 70.6 fF | 5.4 fF | 21.7 fF to pp |
| all wiring | 2565 fF | 2441 fF | | |

The dummies leave a and b as they were, since their gates do not use the a and b lines. The
outputs gain 12 fF each, mostly as 16.5 fF more outp to outm coupling on the adjacent lines of the
two cascode rows. outp and outm still differ by 9.1 fF, as before (9.3 fF). pp and pm now differ
by 1.4 fF instead of 4.3 fF. The schematic's estimates were 50 fF on a and b and 100 fF on each
output.

The extracted core holds 258 devices (256 MOSFETs and two cap_cmim), up from 218 (216 and two).
Of the 40 more, 22 are dummies, and 18 come from the mirrors split into narrower fingers (the OTA
bias mirror, the CMFB bias and load mirrors and the CMFB input pairs). LVS matches 46 devices and
19 ports in both, after parallel fingers are merged and the dummies dropped.

## Results

`signoff run signoff/core.toml -j 2 --out build/signoff/lay` at commit 0da1ff5: zero DRC errors in
the kit's KLayout deck (density and antenna rules not run), an LVS match, pex with capacitance
only, and the planted fault swapped_gates caught by lvs ("nets wired differently in the schematic:
a, b"). The same command on a copy of commit 269d7d0 (out folder build/signoff/base) gave the
before column. Both are nominal runs, with no mismatch samples, since the locked row has none.

| Corner | core_static, before | core_static, after |
|---|---|---|
| tt (3.3 V, 27 C) | 0.595 %FS | 0.599 %FS |
| ss_cold (3.0 V, -40 C) | 0.769 %FS | 0.784 %FS |
| ff_hot (3.6 V, 85 C) | 0.503 %FS | 0.503 %FS |

The whole chain with the extracted core, `signoff sim signoff/kerquad.toml stb --corner tt -j 2`
and `signoff sim signoff/kerquad.toml bw --corner tt -j 2` (out folders build/signoff/lay_stb and
build/signoff/lay_bw, and base_stb and base_bw for the copy of commit 269d7d0):

| Figure at tt | Temperature | Before | After |
|---|---|---|---|
| pm_dm | -40 C | 89.46 deg | 90.06 deg |
| pm_dm | 27 C | 89.76 deg | 90.02 deg |
| pm_dm | 85 C | 88.97 deg | 89.03 deg |
| pm_cm | -40 C | 80.67 deg | 80.07 deg |
| pm_cm | 27 C | 80.82 deg | 80.34 deg |
| pm_cm | 85 C | 80.78 deg | 80.37 deg |
| t0_cm | 27 C | 973.2 | 945.9 |
| bw_x | -40 C | 2.836 MHz | 2.810 MHz |
| bw_x | 27 C | 2.388 MHz | 2.376 MHz |
| bw_x | 85 C | 2.089 MHz | 2.084 MHz |
| bw_x_low_supply | 85 C, 3.0 V | 2.073 MHz | 2.067 MHz |

The phase margins move by less than 1 deg and the bandwidth by less than 1 %. The static error
rises by up to 0.015 %FS and the CMFB loop gain t0_cm falls by 3 %. We have not traced either to
one row. A DC figure can only move with the devices, and the rows whose fingers changed width are
the OTA bias mirror, the CMFB bias and load mirrors and the CMFB input pairs.

## Bench

The bench core (benches/core.sp) drives the drawn core alone. The x and z gates sit at the shift
servo's levels, the bias currents are the bias block's, and the trim currents carry the DAC's
total current, each through a 1:1 PMOS mirror. A DC bisection of the trim current difference over
±4 µA in 18 steps nulls the output at x = y = 0 before the 9 by 9 grid. Each output carries
10 pF of cap_cmim, x, z and vcm are driven through 1 kΩ and y through 100 Ω, and fbp and fbm are
joined to outp and outm at the bench.

| Level | tt | ss_cold | ff_hot |
|---|---|---|---|
| x gate centre | 2.0231 V | 2.0545 V | 1.9424 V |
| zgp at vz = 0.5 V | 2.4079 V | 2.4164 V | 2.3446 V |
| zgm at vz = 0.5 V | 1.9084 V | 1.9168 V | 1.8452 V |
| ib_ota | 9.957 µA | 6.893 µA | 13.484 µA |
| ib_cmfb | 4.987 µA | 3.452 µA | 6.753 µA |
| DAC total at code 32 | 13.663 µA | 9.429 µA | 18.534 µA |

The gate levels are the operating point of the ls bench, `signoff sim signoff/kerquad.toml ls
--corner tt,ss_cold,ff_hot -j 2 --out build/signoff/layout` (schematic, seed 1, each corner at its
own temperature), which prints x_gate_v and z_gate_high_v. The currents and zgm come from an
operating-point run of copies of those same decks with zero-volt ammeters on the bias outputs
ib_ota and ib_cmfb and on the DAC outputs. The copies are not kept. The deck tells the corners
apart by the supply, so a supply crossing takes the levels of the nearest corner.
