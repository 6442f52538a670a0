# dac: unit sources two to a kit device, and the half bit

Each bit of the trim DAC is now built from kit devices of m = 2 (bit 0 one device of m = 1), so a DAC has 32 unit devices instead of 63 instances of the 1/10 µm unit. With the half bit and the discharge devices a DAC has 84 MOSFETs instead of 106, so the two DACs of the cal bench drop from 212 to 168. The unit, its current and so the trim step are as before.

## Failure

The first cut grouped the units four to a device (17 devices a DAC). Over 30 mismatch samples the sigma of the DNL at the 31 to 32 carry rose from 0.049 to 0.073 LSB, where the aim was 0.06 LSB or less.

## Cause

The kit divides a device's Vt and mobility sigmas by sqrt(m·w·l), but draws its width and length once for all m copies. A 3 nm width error on a 1 µm unit is 0.3 % of its current, so a device of m copies adds m times that, fully correlated. The carry compares bit 5 with bits 0 to 4 and one unit, and its variance is close to 63·a + b·S, where a is the independent part of one unit, b the width part of one copy and S the sum of n·m over the devices (n units in groups of m). S is 63 for unit instances, 125 for groups of two and 245 for groups of four. The runs below fit that line within their sampling error, with a = 2.1e-5 and b = 1.6e-5 in LSB².

## Fix

Groups of two give S = 125 and keep the carry within 0.06 LSB. Larger groups on bits 0 to 2 would save one device at most, since the large bits dominate S.

All runs are `scripts/ngrun benches/blocks/dac_mc.sp` (schematic, tt, 27 C, seed 1, 30 DACs of one run, each its own sample), the deck of commit 7bb5d4d pointed at the dac netlist named. The unit instances ran with the half bit's sweep taken out, since that netlist has no dh. The groups of four and the 1/20 µm half bit are working trees between commits f9d2dab and 7bb5d4d.

| Netlist | Unit devices | Carry sigma | Carry rms | Largest DNL of 30 |
|---|---|---|---|---|
| unit instances (commit f9d2dab) | 63 | 0.0486 LSB | 0.0529 LSB | 0.108 LSB |
| groups of four (first cut) | 17 | 0.0726 LSB | 0.0727 LSB | 0.168 LSB |
| groups of two (commit 7bb5d4d) | 32 | 0.0579 LSB | 0.0618 LSB | 0.114 LSB |

The mean carry DNL of the groups of two is +0.022 LSB, within two standard errors of zero, and that of the unit instances was -0.021 LSB. Their rms, which includes that mean, is 0.062 LSB, so only the sigma is within 0.06 LSB. The built netlist (build/netlist/dac.spice) and the cells.spice of a signoff sim folder both carry `m=2` on XMU1 to XMU5[15], which the kit's wrapper passes to PSP as mult and uses in the sigma. The mean LSB over the 30 samples is 563.4 nA with unit instances and 563.5 nA with groups of two.

## Half bit

MUH is a 0.5/10 µm source, half the unit's width at its length, steered to outp by dh high and to outm by dh low through a pair of 0.5 µm switches, with an inverter and vmid stack like those of bit 0. The searches hold dh low, and the applied result c1 + c2 + 1 is in half steps.

A 1/20 µm source, the unit's width at twice its length, was tried first. Its gate holds twice a unit's channel charge on a drain node with two thirds of a unit's junction, and at an enable pd's fall pulled that node of the x DAC to -0.17 V (note on the half bit's source node). The 0.5 µm source has a unit's gate area per µm of drain.

| Half bit | Weight, mean | Weight, sigma | Half step from 31 + h to 32, mean | sigma |
|---|---|---|---|---|
| 1/20 µm (groups of two) | 0.4939 LSB | 0.0028 LSB | +0.055 half step | 0.117 half step |
| 0.5/10 µm (commit 7bb5d4d) | 0.545 LSB | 0.0058 LSB | -0.047 half step | 0.119 half step |

The weight is the mean over codes 30 to 33 of the change with dh, in LSB of the sample's own full-scale line. The narrow-width terms of the model raise the 0.5 µm source's weight to 0.545 LSB, so an applied result with dh high sits 0.045 LSB past the half step, well inside the half step that the rule leaves. The half step across the carry carries the carry's own error and the half bit's, so its sigma, 0.119 half step or 0.060 LSB, is close to the carry sigma. The unit sources draw the same values in the last two runs, whose netlists differ only in MUH.

## Block benches

The DAC's other block benches were run with `scripts/ngrun` on commit 7bb5d4d and, for comparison, the decks of commit f9d2dab on its netlist (schematic, nominal devices, each at the corner of its deck). The half unit adds 0.15 µA to the sum and the supply, since it is steered but never off while en is high. With en low the output held at 0.42 V now leaks through MCP and MDP, 42 nA at 85 C. In the macro nothing holds the folding node up while the core is off, so this is no supply current there.

| Figure | f9d2dab | 7bb5d4d |
|---|---|---|
| dac.sp, LSB at 27 C | 0.55892 µA | 0.55892 µA |
| dac.sp, largest DNL at -40, 27, 85 C | 0.0028, 0.00013, 0.00001 LSB | 0.00001, 0.00001, 0.00001 LSB |
| dac.sp, sum of both outputs at 27 C | 17.606 µA | 17.758 µA |
| dac.sp, vdda with en high at 27 C | 20.960 µA | 21.111 µA |
| dac.sp, output current with en low at -40, 27, 85 C | 1.5, 0.9, 1.2 nA | 1.0, -3.8, -41.7 nA |
| dac_enable.sp, settling after en at -40, 27, 85 C | 1017, 1112, 1197 ns | 1025, 1120, 1205 ns |
| dac_enable_ss.sp, the same at ss, 3.0 V | 1120, 1220, 1310 ns (note on the settling of pd) | 1130, 1230, 1316 ns |
| dac_rating.sp, largest terminal voltage | 3.622 V, xmn5a vgb | 3.618 V, xmn5a vgb |
| dac_rating.sp, slowest settling to half an LSB | 19.77 ns | 19.86 ns |

The rating bench now ends with the half bit rising at the last step (31 back across the carry, applied as 31.5), and its scan includes the half bit and the discharge devices.

## Calibration with dh tied low

Both DACs have dh on vss in the analog level until the SAR drives it. `signoff sim signoff/kerquad.toml cal --corner tt --samples 0` on commit fe63f22 (schematic with the extracted core) calibrated as before: t_cal 13.80 µs, offset_raw 0.394 mV, offset_cal 0.393 mV, trim code 32 (searches at 31 and 31), x trim code 33, search headroom 31 codes and power 1.352 mW. With dh low the half unit goes to outm, so the differential trim sits about a quarter of an LSB lower at every code, which the searches absorb.

`python3 scripts/profile.py cal --corner tt` on the same commit counted 879 MOSFETs, 19,560 accepted and 5,113 rejected time points and 78,317 Newton iterations, so 68.8 million device evaluations against 71.8 million at commit 90aa3f8.

`signoff sim signoff/kerquad.toml whole --corner ss_cold --at vdd=3.6 -j 1` on commit 7ef8c24 gave ready at 24.80 µs, max_any_v 3.625 V on xcmp.xmq3 (gate to source) and 3.612 V as the largest on a DAC device (xdac.xmn4b, drain to body), against 3.613 V there in the note on the switch gates. prod_err_pct rose to 0.684 %FS from 0.399 %FS in the note on a false bias_ok at power-up. That run kept trim 32 and x trim 33, where the note on the switch gates records x trim 32 for this bench, so the quarter-LSB shift with dh low has likely moved the x trim's rounding. The grid error was not broken down further, and the applied half step, once the SAR drives dh, is what is meant to take that rounding out.
