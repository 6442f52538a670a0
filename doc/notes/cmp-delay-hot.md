# cmp: decision delay above 20 ns at ss, 85 C, 3.0 V

## Failure

The comparator bench at the crossing ss, 85 C, 3.0 V (then a copy of its own, now `scripts/crossing.py` with typical passives) gave 18.1 ns for decisions that raise q and 21.0 to 22.9 ns for decisions that lower it, from the strobe at the comparator's clk pin to q at half supply. At ss, -40 C, 3.0 V the same decisions took 12.0 to 15.2 ns, inside 20 ns.

## Cause

The weak tail that divides the latch offset and keeps the kick off the exchange switches loses current when hot, because mobility falls, so the integration phase is longest at ss and 85 C. A falling q is about 3 ns slower than a rising one, since the ratioed SR latch discharges q and its 63 fF through the weak 0.3/2 um NMOS only after qb has risen.

## Fix

Not fixed. The SAR reads the decision at the edge that ends the strobe cycle, 100 ns after the strobe rises, so calibration still works at this crossing. The next step is a stronger pull-down in the SR latch, checked against the stress scan, since q and qb have 3 to 5 mV of margin there.

With the clk filter's RK halved (commit 0211086), `python3 scripts/crossing.py cmp --process ss --temp 85 --vdd 3.0` gives 16.5 to 21.3 ns, so the decisions that lower q still take longer than 20 ns there.
