# dac: switch gates lifted above vdda by a tp step at a trim edge

## Failure

The whole bench at ss_cold with vdd = 3.6 V (`signoff sim signoff/kerquad.toml whole --corner
ss_cold --at vdd=3.6 -j 1`, commit efb5d62) gave max_any_v = 3.632 V on xdac.xmn4b, drain to
body, at 18.218 µs. Its drain is d4b, the gate of the steering switch MSP4, which rose 32.4 mV
above vdda 6 ns after the offset trim stepped from 31 back to 32 for the second search. In the
same run the gates d0b to d5b of the offset DAC rose 3.3, 5.4, 10.4, 19.3, 32.4 and 19.4 mV above
vdda, and d5b fell to -17.0 mV.

## Cause

- At the step from 31 to 32 the shifters of bits 0 to 4 fall about 4 ns before the shifter of bit 5
  rises, because lsup rises more slowly than it falls. In that gap no unit current reaches tp, and
  MCP drains it from 0.90 V to 0.37 V.
- Bit 5's pair meanwhile follows its rising gate d5, so s5 climbs from 1.47 V to 2.67 V until
  d5b falls. MSP5 then empties s5 into tp, which rises from 0.37 V to 1.07 V within 0.7 ns.
- That step reaches the gate of every off switch MSPk through its gate-drain overlap, which grows
  with the switch width (1 to 32 µm). Each gate is held at vdda only by the stacked pull-up of its
  inverter, MPka and MPkb, and these were 1/0.4 µm on every bit. The rise above vdda is the
  overlap current times the resistance of that pull-up, so it grew with the switch: 10.4, 19.3
  and 32.4 mV on bits 2, 3 and 4, whose switches are 4, 8 and 16 µm wide.

The block bench `benches/blocks/dac_rating.sp` drives en and the six bits through lsup from
100 Ω vddd sources with 1 ns edges and the macro's wire loads, and steps the code as the SAR does:
a search that keeps every bit up to 63, the reset to 32, a search that keeps none down to 0, the
mean, and a search that ends at 31 with the reset and the mean across the carry. It prints the
largest terminal-pair voltage of every DAC device at native time points and the settling of
every step. With the old sizes at ss, -40 C, 3.6 V it gave 3.636 V on xmn4b, drain to body, after
the step from 0 to 32, where tp has no current before the step.

Edge control was tried first. A 110 kΩ rhigh (0.5/34 µm) in series with the input of every bit
inverter left 3.635 V in the same bench (trial netlist, not kept). Slower inverter edges do not
hold an off gate any harder, and the tp step comes from the pair, not from the inverter.

## Fix

Every pull-up now has a quarter of its switch's width or more, and every pull-down half of its
pull-up, so bits 3 to 5 have the same ratio of overlap to holding conductance as bit 2. The
lengths stay at 0.4 and 0.45 µm, so the inverter threshold does not move.

| Bit | Switches MSPk, MSMk | MPka, MPkb | MNka, MNkb |
|---|---|---|---|
| 0, 1, 2 | 1, 2, 4 µm | 1 µm, as before | 0.5 µm, as before |
| 3 | 8 µm | 2 µm (was 1 µm) | 1 µm (was 0.5 µm) |
| 4 | 16 µm | 4 µm (was 1 µm) | 2 µm (was 0.5 µm) |
| 5 | 32 µm | 8 µm (was 1 µm) | 4 µm (was 0.5 µm) |

The switch gates sit at the rails at DC, so the steering, the step and the DNL do not change. The
wider inverters add about 20 fF to the load of the bit 5 shifter.

The old sizes are those of commit efb5d62 and the new ones those of commit e8e8056. The whole
runs were `signoff sim signoff/kerquad.toml whole -j 1` at the corner named (seed 1), and the
largest voltage on a DAC device is the bench's own stress scan restricted to the devices of xdac
and xxdac. The block benches are those of commit 58babfb, run with `scripts/ngrun`.

| Run | Old sizes | New sizes |
|---|---|---|
| whole, ss_cold, vdd 3.6 V: max_any_v | 3.632 V, xdac.xmn4b vdb | 3.625 V, xcmp.xmq3 vgs |
| same run, largest on a DAC device | 3.632 V, xdac.xmn4b vdb | 3.613 V, xdac.xmn4b vdb |
| same run, highest switch gate above vdda | 32.4 mV (d4b) | 13.3 mV (d4b) |
| whole, ff_hot: max_any_v | 3.626 V, xcmp.xmq3 vgs | 3.626 V, xcmp.xmq3 vgs |
| same run, largest on a DAC device | 3.626 V, xdac.xmn4b vdb | 3.611 V, xdac.xmn4b vdb |
| dac_rating.sp, ss, -40 C, 3.6 V: largest on a DAC device | 3.636 V, xmn4b vdb | 3.622 V, xmn5a vgb |
| same run, highest inverter output above vdda | 36.0 mV (d4b) | 11.3 mV (d4b) |
| same run, slowest settling to half an LSB | 18.4 ns | 19.8 ns |
| dac_mc.sp, tt, 27 C, seed 1: largest DNL of ten samples | 0.0913 LSB | 0.0913 LSB |
| same run, rms DNL at the 31 to 32 carry | 0.0482 LSB | 0.0482 LSB |
| dac_trim_step_ss.sp, ss, 3.0 V: step at -40, 27, 85 C | 1.373, 1.731, 1.915 mV | 1.373, 1.731, 1.915 mV |

Both whole runs kept the same codes (trim 32, x trim 32) and the same ready time (24.60 µs at
ss_cold, 18.50 µs at ff_hot). prod_err_pct went from 0.513 to 0.515 %FS at ss_cold and from
1.210 to 1.144 %FS at ff_hot. The change at ff_hot is in the grid point x = 0, y = +FS, which is
still settling when its 300 ns window opens (10.4 mV there, 0.61 mV at its end in both runs), so
its window mean depends on where the native time points fall. The means over the last 100 ns of
every window agree within 8 µV. The block benches use nominal devices except dac_mc.sp. The decks
trim_step_ss.sp, trim_step_tt.sp and trim_step_ff.sp no longer load, since their chain lacks
swy, lsx and xcal, so `benches/blocks/dac_trim_step_ss.sp` is the same ss chain with every block
of the analog level.

What remains in the block bench is xmn5a at 3.622 V, gate to body. Its gate is the lsup output d5,
which rises 22.2 mV above vdda (26.7 mV with the old sizes) when the code steps from 63 to 32,
because tm carries no current at code 63 and the switches of bits 0 to 4 empty their sources
into it. The SAR reaches code 63 only in a search that keeps every bit, and neither whole run
does.
