# Fault: a quad_in device at half width is not seen by static_err

## Failure

The planted fault `tests/faults/quad_half_width.patch` sizes quad_in's M1 (yp to a, gate gp) at
5.1 µm instead of 10.2 µm in the schematic, and `make netlists` rebuilds the cell netlists. It was
meant to fail static_err. Applied to a copy of the project at commit 9e23dcd, the static bench
(`signoff sim signoff/kerquad.toml static --corner tt --at temp=27 -j 1`) measured nothing:

    build/extract/core.spice is not an extraction of this cell: xqi/XM1 is sg13_hv_nmos W=5.1 L=10
    in the schematic and W=10.2 L=10 in the layout

## Cause

The core is drawn, and every bench simulates Magic's merged extraction of it. signoff takes that
netlist only while it matches the core's schematic. A patch of the schematic alone leaves the
layout, and so the extraction, at full width, and the row is refused instead of measured. Under
`[[fault]]` a row that gives no value is no catch, so the entry was not added. The device shares
a two-finger PCell with its neighbour b_p in `layout/core.tcl`, so a matching layout patch needs
a quad drawn from single devices with its own taps, which was not attempted.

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
