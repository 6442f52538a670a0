# Fault: a quad_in device at half width

## Failure

The planted fault `tests/faults/quad_half_width.patch` first sized quad_in's M1 (yp to a, gate gp)
at 5.1 µm instead of 10.2 µm in the schematic alone, and `make netlists` rebuilt the cell
netlists. It was meant to fail static_err. Applied to a copy of the project at commit 9e23dcd,
the static bench (`signoff sim signoff/kerquad.toml static --corner tt --at temp=27 -j 1`)
measured nothing:

    build/extract/core.spice is not an extraction of this cell: xqi/XM1 is sg13_hv_nmos W=5.1 L=10
    in the schematic and W=10.2 L=10 in the layout

## Cause

The core is drawn, and every bench simulates Magic's merged extraction of it. signoff takes that
netlist only while it matches the core's schematic. A patch of the schematic alone leaves the
layout, and so the extraction, at full width, and the row is refused instead of measured. Under
`[[fault]]` a row that gives no value is no catch, so the entry was not added. The device shares
a two-finger PCell with its neighbour b_p in `layout/core.tcl`, and a matching layout patch needs
that row drawn from single devices with taps of their own.

## Fix

The patch now changes `layout/core.tcl` as well, and its `[[fault]]` entry builds with
`make netlists extract`. In `proc quad`, the top row of qi is drawn as two single-finger devices
in place of the two-finger cell:

- M1 at 5.1 µm, placed 0.6 µm west of its place in the pair so that it has a yp strip of its own.
  That strip is joined to the middle strip on Metal2, and the gp riser is extended up to M1's
  lower gate contact.
- M3 (yp to b, gate gm) at 10.2 µm, where the pair had it.

We first drew the two devices on one shared middle strip. That extracted correctly, but M1's gate
poly and gate contacts then lay beside the full-height diffusion of M3's strip, and Magic's DRC
found poly-to-diffusion, Metal1 and Metal2 spacing errors there. With M1 moved apart, Magic's
full DRC style lists nothing on the patched core (commit 700d222) that it does not list on the
unpatched one. The extracted core of the patched copy differs from the unpatched one in a single device, xqi/XM1 at
W = 5.1 µm and L = 10 µm, and signoff takes it as an extraction of the patched schematic.

## Result

Both runs were `signoff sim signoff/kerquad.toml static --corner tt -j 1` at commit 700d222, on
the worktree and on a copy built with `make all`, then patched and rebuilt with
`make netlists extract`.

| Temperature | err_pct without the fault | err_pct with the fault | gain_k without | gain_k with |
|---|---|---|---|---|
| -40 C | 1.083 %FS | 55.47 %FS | 3.941 | 3.397 |
| 27 C | 0.974 %FS | 58.73 %FS | 4.090 | 3.524 |
| 85 C | 0.914 %FS | 53.03 %FS | 4.200 | 3.616 |

static_err reads 58.73 %FS against its limit of 2 %FS, within 0.11 %FS of the 58.62 %FS that the
schematics gave at 27 C (below), and the trim code moves from 31.5 to 32.5 as it did there.

In the sign-off of the clean-clone CI run of commit 0f3e041, the faults check applied the patch,
ran `make netlists extract` and simulated static_err alone. All 9 of its values missed, from
51.66 to 62.64 %FS, the worst at ss_cold and 85 C, so the fault was caught.

## What the fault does to the circuit and the model

The model bench was run on the schematics, with and without the patch
(`signoff sim signoff/kerquad.toml model --corner tt --schematic -j 1`, commit 9e23dcd).

| Figure | Without the fault | With the fault |
|---|---|---|
| k of quad_in a_p | 118.28 µA/V² | 57.80 µA/V² |
| k of the other quad_in devices | 118.28 µA/V² | 118.28 µA/V² |
| k_in, mean of four | 118.28 µA/V² | 103.16 µA/V² |
| loop gain T at zero input | 4.52 | 4.94 |
| trim code, model and transistors | 31.5, 31.5 | 32.5, 32.5 |
| gain_k, model and transistors | 4.102, 4.110 | 3.529, 3.540 |
| err_pct, model and transistors | 0.861, 0.963 %FS | 58.59, 58.62 %FS |
| agreement_pct | 0.119 %FS | 0.304 %FS |

The best-fit gain falls by 14 %, beyond the 10 % that the product's fit accepts, so the error is
taken against the nominal k and reads 58.6 %FS on the transistors. On the schematic, static_err
would therefore fail by a wide margin. The model follows the fault through the fitted device
alone, and its error stays within 0.04 %FS of the transistors' at the worst point.
