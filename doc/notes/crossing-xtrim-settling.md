# Crossing: x trim settled slowly at ss, 85 C, 3.0 V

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

A resistor in series with C1 puts a zero into the follower's loop, which damps it, so C1 can be
smaller. C1 is now 0.55 pF (19 µm side) behind 19.4 kΩ of rppd (0.5 by 38 µm). The same two
benches on a copy with the netlist changed by hand gave, before the schematic was changed:

| C1, series R | x trim error at 300 ns, ss_85_3v0 | at ff_85_3v0 | x overshoot, ff_hot, 85 C, 3.0 V |
|---|---|---|---|
| 0.79 pF, none (before) | -9.1 % | +2.5 % | 4.73 % |
| 0.60 pF, 9.9 kΩ | -2.3 % | +3.3 % | 7.27 % |
| 0.55 pF, 14.6 kΩ | -0.95 % | +2.85 % | 7.96 % |
| 0.55 pF, 19.4 kΩ (kept) | -1.9 % | +2.45 % | 6.86 % |
| 0.55 pF, 24.7 kΩ | -2.8 % | +2.05 % | 5.77 % |
| 0.49 pF, 19.4 kΩ | +0.05 % | +2.1 % | 9.06 % |

With the kept values the xtrim bench passes at every crossing (-0.13, -1.9, +2.45 and +0.15 %
at ss_m40_3v0, ss_85_3v0, ff_85_3v0 and ss_bcs_m40_3v0, +0.8 % at tt), `signoff sim
signoff/kerquad.toml ls --corner tt,ss_cold,ff_hot` gives at most 6.72 % (ls_stability) and
6.86 % (ls_stability_low_supply), dr at ss_cold stays at 60.84 dB and bw_x at ss_cold, 85 C rises
to 2.06 MHz (`signoff sim ... noise` and `... bw --corner ss_cold`). These runs used the core
layout as it was before its second cut. The zero costs a little of the step-response margin that
the 0.79 pF had, and the 10 % limit of ls_stability still has 3.1 % to spare.
