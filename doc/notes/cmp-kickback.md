# cmp: kickback through the exchange switches

## Failure

The calibration left up to three trim steps (offset_cal 2.32 mV at tt, sample 8, and up to 3.83 mV at other seeds) where the rounded mean of the two searches should leave at most one. Half the sum of the straight and exchanged thresholds did not cancel (+1.8 mV and -4.0 mV at two seeds). With the four exchange switches set to nominal both samples landed on the best code. The same bisection run on the first-cut schematic (commit 76791c8) gave a half-sum spread of about 1.1 mV sigma over twelve seeds at tt, 27 C.

## Cause

The tail turned on hard at the strobe, pulled cs to vdda and drove the input pair into strong inversion. Its channel charge, about 200 mV on the pair's gates, was drawn through the exchange switches while the latch decided 3.7 to 3.9 ns after the edge. The differential part of that kick was the switch current times the difference of the two conducting switches' on-resistances (2 to 2.6 % under mismatch, much of it from the kit's 3 nm L sigma on 0.45 um devices). The pair that conducts changes with the orientation, so this part did not cancel in the exchange.

## Fix

The weak tail (0.5/1.5 um) keeps the pair near weak inversion while it integrates, so the gate charge drawn before the decision is small and slow, and the decision comes 10 to 18 ns after the strobe, when the RC of the switches and the pair's gates has long settled. The large post-decision charge (cs reaching vdda) comes after the decision and settles on the 10 pF outputs before the next strobe.

Half the sum of the two thresholds from the threshold bench:

| Corner | Sigma | Largest of twelve | Run |
|---|---|---|---|
| tt, 3.3 V, 27 C | 0.053 mV | 0.141 mV | cmp_mc, seeds 1 to 12 |
| ss, 3.0 V, -40 C | 0.038 mV | 0.094 mV | cmp_mc_ss, seeds 1 to 12 |
| ff, 3.6 V, 85 C | 0.067 mV | 0.172 mV | cmp_mc_ff, seeds 1 to 12 |

Three sigma is 0.16 mV at tt and 0.20 mV at ff, against half a trim step (0.65 mV). The bisection resolves 31 uV. The settled input load is the gate of one 16/1 um pair device and two 2/0.45 um switches, about 0.1 pF.

With 30 seeds, and the ss and ff decks at the passives and vddd of ss_cold and ff_hot, the half-sum stays small at commit 0211086:

| Corner | Sigma | Largest of thirty | Run |
|---|---|---|---|
| tt, 3.3 V, 27 C | 0.049 mV | 0.109 mV | cmp_mc, seeds 1 to 30 |
| ss, 3.0 V, -40 C, slow passives | 0.034 mV | 0.062 mV | cmp_mc_ss, seeds 1 to 30 |
| ff, 3.6 V, 85 C, fast passives | 0.065 mV | 0.156 mV | cmp_mc_ff, seeds 1 to 30 |

Three sigma is 0.15 mV at tt, 0.10 mV at ss and 0.20 mV at ff. Half of the trim's half step, with the 1.37 mV step of the design review (review of the drawn core, G2), is 0.34 mV.
