# dac: slow settling of pd after en

## Failure

With the bits built from repeated 1/10 um unit sources and a diode of four unit fingers, the DAC's differential current at code 63 took 2.83, 3.08 and 3.31 µs after en to come within half an LSB of its final value at -40, 27 and 85 C (benches/blocks/dac_enable.sp, tt, nominal devices, run on that netlist). The first cut, with 1/5 um units, took 0.78 to 0.87 µs on the same bench. The SAR holds WAKE for 20 cycles after core_en and decides the MSB about 2.6 µs after it, so the decisions after the MSB, at codes 16 steps or more from mid code, would be taken before the DAC had settled to half an LSB.

## Cause

While en is low, M5 holds pd at vdda. At en the diode current alone pulls pd down by about 1.1 V across the gates of 63 units and the diode, which is about 3 pF at 10 µm² a unit, and at 1.15 µA that slew takes 3 µs.

## Fix

The diode is now twelve unit fingers (M4, 12/10 um) fed with 3.36 µA by M2 (4.1/5 um), which triples the pull-down for about 2.2 µA more supply current. The bench now gives 1.02, 1.11 and 1.20 µs at tt and 1.12, 1.22 and 1.31 µs at ss, 3.0 V with the ss reference current of 2.82 µA (benches/blocks/dac_enable_ss.sp). A narrower unit (0.5/10 um) halved the capacitance with a diode of eight units, but raised the rms DNL at the 31 to 32 carry from 0.063 to 0.092 LSB over the ten samples of benches/blocks/dac_mc.sp, so the wider unit was kept.
