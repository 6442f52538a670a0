# cmp: input offset above the 2.5 mV target

## Failure

Six mismatch samples at tt, 27 C (the ramp bench of the first cut, seeds 11 to 16) gave offsets of 9.2, -5.2, -1.2, 4.8, -5.6 and -0.4 mV, a sigma of about 5.5 mV against the 2.5 mV target.

## Cause

With mismatch switched on for one group of devices at a time (seed 11), the input pair alone gave -1.2 mV, the latch (ML1 to ML4) -6.0 mV, the exchange switches -2.0 mV and the output inverters -1.6 mV. The tail (8/0.4 um, gate at 0 V) pulled cs to vdda within a nanosecond, so the input pair ran at about 1.7 V of overdrive. Its gm/I was then near 1.2 /V, the integration phase gave the latch almost no gain, and the latch offset reached the input nearly undivided. The kit's 3 nm sigma on W and L does not scale with area, so at that overdrive the pair's own beta mismatch added about 2 mV as well. This is why doubling device areas changed little.

## Fix

The tail is now a weak 0.5/1.5 um PMOS. The pair integrates in weak inversion for about 10 ns, so its gm/I is high and the latch offset is divided by the integration gain. What remains is mostly the threshold mismatch of the 16/1 um input pair (about 1.6 mV predicted from the kit's coefficients). The threshold bench (cmp_mc, cmp_mc_ss, cmp_mc_ff, twelve seeds each) gives:

| Corner | Offset sigma | Run |
|---|---|---|
| tt, 3.3 V, 27 C | 1.89 mV | cmp_mc, seeds 1 to 12 |
| ss, 3.0 V, -40 C | 1.74 mV | cmp_mc_ss, seeds 1 to 12 |
| ff, 3.6 V, 85 C | 2.07 mV | cmp_mc_ff, seeds 1 to 12 |

Four sigma of the comparator (7.0 mV at ss, -40 C) plus four sigma of the OTA (14 mV) is 21 mV, inside the ±26 mV that the trim reaches at ss, -40 C, 3.0 V (design review, review of the first cut, finding F1). The trim step itself is not changed here.

## Thirty seeds

The threshold benches now run 30 seeds, and the ss and ff decks use the passives and vddd of the sign-off corners ss_cold and ff_hot. The sigmas are higher than the table above. At tt, seeds 1 to 12 alone give 2.17 mV on today's circuit against the 1.89 mV of that table, so the circuit has moved since, and the larger sample adds the rest.

| Corner | Offset sigma, 30 seeds | Commit |
|---|---|---|
| tt, 3.3 V, 27 C | 2.43 mV | 0211086 (2.43 mV at d01b206) |
| ss, 3.0 V, -40 C, slow passives | 2.13 mV | 0211086 (2.13 mV at d01b206) |
| ff, 3.6 V, 85 C, fast passives | 2.78 mV | 0211086 (2.75 mV at d01b206) |

Every corner is above the 2.07 mV that the trim range was planned with. Four sigma at ss, -40 C is now 8.5 mV, which with the OTA's 14 mV still fits the ±26 mV of the trim there.
