# lsup: released output dips below ground and rises above vdda

## Failure

In the whole bench at ff_hot (commit 49b58cf) every trim edge from 10 to 16 µs put 3.76 to
3.79 V on the up shifters' XM3 and XM4, drain and gate to body, and on the DAC devices that the
shifter outputs drive (steering gates XMSM*, bit drivers XMP*a, gate to source and body). The
shifter output fell to -0.14 to -0.19 V just before it rose, and the complementary output rose
to 3.63 V. The enable shifters did the same at bias_en and core_en (3.71 V and 3.69 V). A block
run of one lsup at ff, 85 C, 3.6 V gave -0.12 V on out and -0.15 V on outb.

## Cause

When in rises, inb falls and the pull-down XM7 turns off in about 0.2 ns. Its channel and its
gate-drain overlap leave their charge on n1, which XM5 passes to out. Nothing holds out at that
moment, because the cross-coupled PMOS only start to pull it up after the other side has
flipped, about 1 ns later at ff and longer at ss. The output node is small (DAC gates and wire),
so a few fC are worth 0.2 V. The opposite edge of the same gate lifts n1, and through the overlap
of XM3 a high output, slightly above vdda.

## Fix

- A rhigh resistor (R1, R2, 0.5/34 µm, 110 kΩ) in series with each pull-down gate slows
  the gate edges to 3 to 5 ns (10 % to 90 %, ff, 85 C). The pull-down then stays on while its gate falls, and most of
  the channel charge leaves through vss.
- A dummy NMOS (M9, M10, 6/0.45 µm, drain and source on n1 or n2) on each pull-down drain is
  gated by the opposite input, so it takes up the overlap charge and the last part of the channel
  charge that the pull-down leaves behind.

In block runs of one lsup, resistors alone brought ff within 10 mV of the rails only from
220 kΩ up, and at 325 kΩ still left 3.67 V at ss, -40 C, 3.6 V while the rising edge took 22 ns
at 3.0 V. A dummy alone left -0.07 V on outb. Together they hold both outputs within 5 mV of the
rails at ff, 85 C and at ss, -40 C, 3.6 V.

| Shifter bench, lsup, vddd 1.08 V | rise | fall | before the fix (rise) |
|---|---|---|---|
| ss, -40 C, vdda 3.0 V | 14.2 ns | 8.4 ns | 7.9 ns |
| ss, -40 C, vdda 3.6 V | 12.4 ns | 9.4 ns | |
| ff, 85 C, vdda 3.6 V, vddd 1.32 V | 7.2 ns | 3.6 ns | |

These are from `benches/blocks/shifters_ss.sp` and `shifters_ff.sp`, limit 20 ns. In the whole
bench (commit e7d2755) every up shifter output stays within 5 mV below ground and 19 mV above vdda
at ff_hot (cal_h is the highest), and no device driven by them exceeds 3.62 V at ff_hot or at ss_cold with vdd = 3.6 V.
