# dac: switch and source nodes lifted above vdda at a disable

## Failure

A core disable within about 1 µs of an enable lifted tp and s5 of the offset DAC above vdda. The sign-off run of commit c43bf50 reached it once through a false bias_ok and gave 3.829 V on xdac.xmsp5, gate to source, at ss_cold with vdda at 3.6 V (note on a false bias_ok at power-up). The flag was fixed in lsbias, but a co-processor that toggles en reaches the same state.

The bench `benches/dac_disable.sp` reproduces it. It is the analog level (kerquad_blocks, so the DAC is loaded by the core and the x DAC by xcal) with the bias started at 600 ns, both enables driven through lsup from vddd sources with 1 ns edges, the trims at mid code and the inputs switched to calibration. From 12 µs the core's enable is pulsed for 100 ns to 1.5 µs in 100 ns steps, each pulse followed by 500 ns with en low, in one 31.5 µs transient. The post command `disable` scans every hv device at every native time point and also gives the largest voltage in each pulse's window.

## Cause

- At an enable the folding nodes start high, near vdda, so the units feed tp and tm through sources in triode, with s5 and tp close to vdda.
- At the disable M5 pulls pd back to vdda in about 30 ns. The units' gate-drain capacitance, large in triode, lifts every source node, and through the on switch tp and the folding node with it.
- Nothing in the DAC sinks that charge, so s5 and tp went above vdda until the drain junctions of the units clamped them.

## Fix

MDP and MDM, 1/0.4 µm PMOS from tp and tm to vss with their gates on en and their bodies on their sources, pull tp and tm down while en is low. Every source node follows through the on switch of its bit, down to about a threshold above vss, and the folding nodes follow through MCP and MCM. While en is high their gates are above their sources by some 2.5 V, so they add no current and no code dependence.

A first cut with 4 µm devices pulled tp down at up to 0.54 V/ns after the disable that ended the 400 ns pulse, and the overlap of the 32 µm switch MSP5 pulled its gate d5b to -25 mV (3.625 V, gate to body). At 1 µm the steepest fall is 0.18 V/ns and d5b goes to -11 mV.

| Run | Largest terminal voltage | Device |
|---|---|---|
| no discharge devices | 3.655 V | xdac.xmsp5 vgs, s5 55 mV above vdda |
| 4 µm discharge, 1/20 µm half bit | 3.768 V | xxdac.xmsph vgs (note on the half bit's source node) |
| 1 µm discharge, 0.5/10 µm half bit (commit fe63f22) | 3.611 V | xdac.xmsp5 vgb, d5b at -11 mV |

Without the discharge devices tp, s5 and s4 of the offset DAC rose 52 to 55 mV above vdda at the disable that ended the 400 ns pulse, and the folding node trimp 36 mV. With them no node of either DAC rises above vdda. The largest voltage of every pulse is then 3.610 to 3.611 V, on a core device (xcore.x11, gate to body, the same with or without the discharge devices) or on MSP5 with d5b 11 mV below vss. The x DAC's outputs stay below a threshold through the first microsecond, so it never reached that state.

| Pulse | No discharge devices | Commit fe63f22 |
|---|---|---|
| 100 ns | 3.611 V, xcore.x11 vgb | 3.611 V, xcore.x11 vgb |
| 200 ns | 3.611 V, xcore.x11 vgb | 3.610 V, xcore.x11 vgb |
| 300 ns | 3.611 V, xcore.x11 vgb | 3.610 V, xcore.x11 vgb |
| 400 ns | 3.655 V, xdac.xmsp5 vgs | 3.610 V, xcore.x11 vgb |
| 500 ns | 3.630 V, xcore.x12 vgs | 3.611 V, xdac.xmsp5 vgb |
| 600 ns | 3.629 V, xcore.x12 vgs | 3.611 V, xcore.x11 vgb |
| 700 ns | 3.630 V, xcore.x12 vgs | 3.611 V, xcore.x11 vgb |
| 800 ns | 3.630 V, xcore.x12 vgs | 3.611 V, xcore.x11 vgb |
| 900 ns | 3.630 V, xcore.x12 vgs | 3.611 V, xcore.x11 vgb |
| 1000 ns | 3.630 V, xcore.x12 vgs | 3.610 V, xcore.x11 vgb |
| 1100 ns | 3.630 V, xcore.x12 vgs | 3.611 V, xcore.x11 vgb |
| 1200 ns | 3.630 V, xcore.x12 vgs | 3.610 V, xcore.x11 vgb |
| 1300 ns | 3.630 V, xcore.x12 vgs | 3.611 V, xcore.x11 vgb |
| 1400 ns | 3.630 V, xcore.x12 vgs | 3.611 V, xcore.x11 vgb |
| 1500 ns | 3.631 V, xcore.x12 vgs | 3.611 V, xcore.x11 vgb |

All runs are `signoff sim signoff/kerquad.toml dac_disable --corner ss_cold --at vdd=3.6 -j 1`, schematic with the extracted core, the last on commit fe63f22 and the 4 µm cut on the working tree before it. The run without the discharge devices is the run folder of commit fe63f22 with XMDP and XMDM taken out of the dac subcircuit in its cells.spice, run by ngspice alone and read with the same post command.

With a 2 ns step and no largest step, the run without the discharge devices stopped on 'timestep too small' at the first enable edge (12.008 µs, while the core's shifter switched), and a run of the first fix at 2 ns stopped in the same way at 12.81 µs. The deck now steps at 1 ns with a largest step of 10 ns. Its two runs with the discharge devices, at 2 ns and 1 ns, gave the same 3.611 V.

## Bench cost

`python3 scripts/profile.py dac_disable --corner ss_cold` on commit fe63f22 counted 663 MOSFETs, 8,294 accepted and 2,509 rejected time points, 37,140 Newton iterations and so 24.6 million device evaluations, in 232 s of analysis on one thread. The script runs a corner at its own supply, so that count is at 3.0 V. The row's own run at 3.6 V took 4.0 minutes of wall time. The bench is one transient of the analog level without the SAR, about a third of the 71.8 million evaluations of a cal run at tt.
