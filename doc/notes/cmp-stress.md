# cmp: device voltages above 3.63 V at 3.6 V

## Failure

The rating rule allows 3.63 V between any two terminals of an hv device, body included. In the whole bench at ff_hot the SR-latch pull-downs XMQ7 and XMQ3 reached 3.639 V and 3.631 V drain to source, and that scan only sampled a 20 ns grid. Read at native time points (20 ps steps) in the block bench at ff, 85 C, 3.6 V, the first-cut comparator went far higher. Nodes overshot the rails by 0.1 to 0.3 V: a1 and a2 to -0.25 V, o1 and o2 to -0.24 V, x1 and x2 to -0.12 V, q and qb to 3.73 V, and the NAND stack nodes q1 and q2 to -0.38 V at ss, -40 C, 3.6 V.

## Cause

Every internal node swings rail to rail in about 100 ps, and the rule leaves 30 mV for any overshoot. The causes, found one at a time in the block bench:

- The strobe and swap from the up shifters undershoot to -0.12 V on their own (the shifter alone with 5 fF of load gives -0.14 V). The PMOS inputs of the clock and swap inverters see that on top of vdda.
- The clkb edges were fast, so the reset devices and the tail injected their channel charge into o, x and cs. The tail's charge lifted cs above vdda at every reset.
- The winning output's fast rise coupled the losing output below ground, and the latch PMOS had their bodies at vdda.
- In the NAND latch the middle node of the pull-down stack floats in one state and is kicked below ground by its gates.
- a1 and a2 rising at reset kicked q and qb above vdda through the set devices.

## Fix

- An rppd and MIM low-pass at the clk (now 10 kOhm, 150 fF) and swap (50 kOhm, 100 fF) inputs. Now that the up shifters no longer undershoot, the clk filter is kept for its slow fall, which holds the reset devices and the tail inside the rating. Without it MR1 to MR4 reach 3.639 V at ss, -40 C, 3.6 V (note on the CPU time of the strobe and trim-change cycles).
- Weak clkb inverter devices (1/1 um PMOS, 0.5/1 um NMOS) for slow clkb edges, a 0.5/1.5 um tail and 0.3/0.45 um reset devices for less charge, and equalizers between o1, o2 and between x1, x2.
- Latch PMOS bodies tied to their sources, 4/1 um latch NMOS to hold the losing side, and 18 fF MIM on o1 and o2.
- A ratioed SR latch with no stacked devices: PMOS set and clear devices overpower weak 0.3/2 um NMOS in the cross-coupled inverters, and 63 fF MIM on q and qb.

The stress scan in the block benches (largest terminal-pair voltage of every device over native time points, twenty strobes with both orientations and ±1 mV and ±30 mV inputs, strobe and swap through up shifters, q into the down shifter) now gives:

| Corner | Largest | Device | Run |
|---|---|---|---|
| ff, 3.6 V, 85 C | 3.625 V | XMQ3, XMQ6 | cmp bench at ff, 85 C, 3.6 V |
| ss, 3.6 V, -40 C | 3.627 V | XMQ3, XMQ6 | cmp bench at ss, -40 C, 3.6 V |

The margin is small (3 to 5 mV). The copies of the bench at these corners were later replaced by runs of `scripts/crossing.py`, which gives the same 3.625 V and 3.627 V. The up shifters' own undershoot is not changed by this fix and stays on the shifter's devices.
