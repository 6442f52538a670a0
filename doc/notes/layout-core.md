# Core layout

The core (ota, cmfb, quad_in and quad_out) is drawn as one cell, core, by the Magic Tcl script
`layout/core.tcl`, which `make layout` runs with the kit's Magic technology. Every transistor and
both Miller capacitors come from the kit's generators (sg13_hv_nmos, sg13_hv_pmos, cap_cmim), and
the script places and wires them. The GDS is written to build/layout/core.gds. The sizes are those
of the schematics, kept in one table at the top of the script, one line per device.

![core layout](../img/core_layout.png)

## Floorplan

The devices sit in one column of banks, 82 µm wide. A bank is one generator array in its own tap
ring, with every finger wired on its own, so that two devices can share one diffusion and be
interdigitated. Gate contacts are on the top side only. Gates rise on Metal2 to Metal3 lines above
the fingers, and the strips drop on Metal2 to Metal3 lines below them. Every Metal3 line runs east
to the Metal4 trunk of its net. The 35 trunks stand side by side east of the column at a 1.4 µm
pitch, with a and b, outp and outm, and fbp and fbm on neighbouring trunks. Each port is labelled
on Metal4 at the top end of its trunk, and fbp and fbm have trunks of their own apart from outp and
outm.

From the bottom of the column:

| Bank | Devices | Drawn as |
|---|---|---|
| quad_in, quad_out | XM1 to XM4 of each quad | 2 by 2 common centroid, four dummies |
| input pair | XMI1, XMI2 | 80 fingers of 20/0.5 µm, ABBA in units of two, one well on tail |
| tail source | XMP1 | 16 fingers of 17/4 µm |
| branch sources | XMP2, XMP3 | two rows of seven units of two 4/4 µm fingers, one row the mirror of the other |
| vbp diode and its copy | XMP0, XMP4 | one unit each, side by side |
| PMOS cascodes, vbn source | XMP6, XMP7, XMP5 | one bank and one well each |
| Miller capacitors | XC1, XC2 | 32 by 32 µm cap_cmim, top plates on outp and outm |
| folding sinks | XMN1, XMN2 | 24 fingers of 5/2 µm, ABBA in units of two |
| NMOS cascodes | XMN3, XMN4 | one bank each |
| OTA bias and disable clamps | XMB1, XMB3 to XMB6, XMD2 to XMD5 | one bank each |
| CMFB | XMB1 to XMB3, XMP0 to XMP2, XMA to XMD, XMN1, XMN2, XMD1 | sources P1 P2 P0 P2 P1, each input pair in the well of its tail, load mirror side by side |

The cell is 133.2 by 493.6 µm (65 771 µm², the figure core.area_um2). Most of it is the column
height, since the small bias banks take a full row each.

## Matching

- Each quad has a on one diagonal and b on the other (top row XM1 and XM3 on their shared yp strip,
  bottom row XM4 and XM2 on ym), so a linear gradient in x or y cancels in a − b. The gp gates form
  the left column and the gm gates the right one. A dummy of the same size closes each row end, with
  every terminal on vss.
- The input pair repeats ABBA ten times along one diffusion, so both devices have the same
  centroid. Its well is tied to tail as in the schematic.
- The branch sources, the folding sinks and the CMFB tail sources are interdigitated in units that
  share a drain strip, with all units of a bank on one source net.
- The tail source, the NMOS cascodes and the PMOS cascodes are not interdigitated. XMN3 and XMN4
  have different sources and XMP6 and XMP7 have their bodies on pp and pm, so they cannot share a
  diffusion or a well. Each pair is drawn as two equal banks, one above the other, with lines of equal
  length to neighbouring trunks.
- The banks of the OTA and the CMFB have no dummies.

## What extraction added

Magic extracts capacitance only (signoff pex, 2561 fF of wiring in all, the figure core.wiring_fF).
The totals below add every coupling capacitor of the net, from `signoff extract signoff/core.toml`
at commit fc14734.

| Net | Wiring | Of which to vss | Largest other term |
|---|---|---|---|
| a | 137.6 fF | 17.8 fF | 62.6 fF to tail |
| b | 139.8 fF | 15.9 fF | 65.3 fF to tail |
| outp | 97.6 fF | 38.1 fF | |
| outm | 106.9 fF | 28.5 fF | |
| fbp | 87.9 fF | 9.6 fF | |
| fbm | 92.3 fF | 8.0 fF | |
| cmc | 186.5 fF | 110.7 fF | |
| trimp | 250.0 fF | 22.8 fF | |
| trimm | 245.0 fF | 16.0 fF | |

The schematic's estimates were 50 fF on a and b and 100 fF on each output. The a and b lines of
the input pair run over its own well, which is tied to tail, so most of their load goes to tail.
a and b differ by 2.2 fF (1.6 %), and a couples 17.7 fF to b.

## Results

`signoff run signoff/core.toml -j 2 --out build/signoff/layout_run` at commit fc14734: zero DRC
errors in the kit's KLayout deck (density and antenna rules not run), an LVS match, pex with
capacitance only, and the planted fault swapped_gates caught by lvs ("nets wired differently in
the schematic: a, b"). The spec check failed only because the pending list still holds
core:spec:core_static, which now has nothing under it.

| Corner | core_static, extracted | Full-scale output | Same bench on the schematic |
|---|---|---|---|
| tt (3.3 V, 27 C) | 0.599 %FS | 255.9 mV | 0.599 %FS |
| ss_cold (3.0 V, -40 C) | 0.774 %FS | 249.3 mV | 0.773 %FS |
| ff_hot (3.6 V, 85 C) | 0.569 %FS | 264.6 mV | 0.562 %FS |

The schematic column comes from `signoff sim signoff/core.toml core --corner tt,ss_cold,ff_hot
--schematic -j 2 --out build/signoff/layout_schem`. A DC grid cannot see the wiring capacitance, so
the two agree within 0.007 %FS; the small change at ff_hot comes from the drawn junction areas.
No mismatch samples were run, since the locked row has none.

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
