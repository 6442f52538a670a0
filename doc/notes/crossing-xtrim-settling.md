# Crossing: x trim settles slowly at ss, 85 C, 3.0 V

## Failure

The xtrim block bench steps the x trim by 16 codes (32 to 48 at +Yref, 32 to 16 at -Yref) and
reads the output 300 ns later, where the SAR strobes after its three settling cycles. At ss,
85 C, 3.0 V with wcs passives (crossing ss_85_3v0) the output is still 9.1 % short of its final
value at both reference signs (-9.06 % and -9.03 %). That is 1.45 codes of the 16-code trial, so
a search whose crossing lies that close to a trial code can keep the wrong bit. The bench's
criterion is half a step (3.1 % of the trial). The other crossings give -1.2 % (ss, -40 C), 2.5 %
(ff, 85 C) and 0.9 % (ss, bcs, -40 C), and tt, 27 C gives 0.4 %.

The runs are `make crossings` at commit 0f2844e, nominal devices, no mismatch. The cal bench,
which would show the effect on the kept code, is not run at this crossing by the sign-off and was
not run here.

## Cause

The trim current enters the drain node nd of each x follower (lsx), which is also the node of
the follower's 0.8 pF compensation capacitor C1. At ss and 85 C the servo gives the followers
their lowest current (5.6 µA on x), and the follower answers the current step on nd slowly. Read
in the same deck, the x gate difference is 17 % short of its final value 200 ns after the code
changes and 1.8 % short at 300 ns, and the core adds its own lag on top (x bandwidth of the core
alone 3.67 MHz at this crossing, core bench).

C1 sets the trade. With C1 changed in a copy of the lsx netlist, the xtrim bench at ss_85_3v0 and
`signoff sim signoff/kerquad.toml ls --corner ff_hot --at temp=85 --at vdd=3.0` (the worst point
of the ls_stability rows) gave:

| C1 (MIM side) | x trim error at 300 ns, ss_85_3v0 | follower overshoot, ff_hot, 85 C, 3.0 V |
|---|---|---|
| 0.79 pF (23 µm), as built | -9.1 % | 4.73 % |
| 0.75 pF (22.3 µm) | -6.6 % | not run |
| 0.70 pF (21.6 µm) | -4.4 % | not run |
| 0.65 pF (20.8 µm) | -2.0 % | 8.31 % |
| 0.60 pF (20 µm) | +0.1 % | 9.96 % |

## Fix

Not made. A C1 of 0.65 pF meets both the settling criterion and the 10 % of ls_stability, with
1.1 % and 1.7 % to spare, which is too thin to land without the ls bench at every corner and
crossing, and the cal bench to show that the kept x codes improve. A SETTLE of four cycles for
the x searches alone would add 1.2 µs and bring t_cal to 15.0 µs, at the limit. The case stays
open.
