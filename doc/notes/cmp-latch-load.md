# cmp: decisions alternating at 1 mV

## Failure

With a steady -1 mV input the comparator bench showed q toggling on every other strobe, while +1 mV and -1 mV were still told apart on the first strobe after a change.

## Cause

The StrongARM outputs (o1, o2) drove the NOR SR latch directly. The gate-to-drain capacitance of the latch devices that o1 and o2 see depends on the state held in the latch, so the previous decision loaded one output more than the other. At 1 mV that imbalance was enough to flip the next decision.

## Fix

Each StrongARM output now drives one small inverter, which gives both outputs the same load in every state, and the inverters drive the SR latch. The latch was later changed from NAND gates to a ratioed latch for the device rating (see the note on device voltages), behind the same inverters. Decisions at +1 mV and -1 mV, straight and exchanged, are stable on every strobe in the comparator bench at tt, 27 C and at ss, -40 C, 3.0 V; ss, -40 C, 3.6 V; ff, 85 C, 3.6 V; and ss, 85 C, 3.0 V.
