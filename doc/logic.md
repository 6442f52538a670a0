# SAR logic bench

The calibration sequencer is checked at the RTL in Icarus by two benches in `tests/logic/`. The
self-checking bench runs the SAR against a behavioural comparator and behavioural trim DACs, and
the reset test looks for unknown outputs after reset. `kerquad/logic.py` compiles both with
`iverilog -g2012`, runs them in vvp and prints `failures` and `unknown_outputs`, which the rows
logic_bench and logic_reset hold at 0. It is the signoff bench `logic` and `make logic`, and it
fails when a tool or file is missing, a compile or a run fails, or a count line is absent or
garbled.

## Behavioural model

The trimmed output is counted in offset trim steps. With both references off it is
trim + trim_half/2 minus the offset crossing. At +Yref the x trim lowers it by 0.8 steps per x code
from the x crossing, and at -Yref it raises it by the same amount. The comparator decides 20 ns
after each strobe and holds its decision until the next one. It reports the output above its own
offset, and with swap high it sees the output inverted, so the exchange changes the sign of its
offset against the output as the real input exchange does.

Each search keeps a bit while the output has not crossed the threshold, so it lands on the floor
of its own crossing, clipped to 0 and 63. With a the offset crossing, b the x crossing, o the
comparator's offset and r the residual of the applied offset trim, all in offset trim steps:

| Search | swap | Reference | Bit kept while decision is | Crossing in codes |
|---|---|---|---|---|
| offset, straight | low | off | low | a + o |
| offset, exchanged | high | off | high | a - o |
| x at +Yref | low | ref_pos | high | b + (r - o)/0.8 |
| x at -Yref | low | ref_neg | low | b - (r - o)/0.8 |

## Checks

At every strobe the bench records the trial code, the search (from swap, ref_pos and ref_neg) and
the decision that the SAR takes at the next edge. Once ready is high it checks that:

- there were 24 strobes, six in each search and in the order above
- each search tries 32 first and follows its own keep rule bit by bit
- each search lands on the floor of its crossing
- each pair is applied as c1 + c2 + 1 in half steps, code (c1 + c2 + 1) >> 1 and half bit
  (c1 + c2 + 1) & 1, within half a step of a or b unless a crossing lies outside the codes
- both half bits are low at every strobe of their own searches, and the offset trim keeps its
  applied value through the x searches
- cal, swap, ref_pos and ref_neg are low and core_en is high after ready

Ready is checked at every clock edge. It must rise exactly 138 edges after the first edge that
samples en and bias_ok both high, and be low before that. The count is built from the instance's
parameters: 2 for the second synchroniser stage and IDLE, WAKE, 6 × (SETTLE + 1) for each offset
search and 6 × (XSETTLE + 1) for each x search, SETTLE for the exchange, XSETTLE for each reference
turn, 2 for the two averages, RELEASE and 1 for ready's register. It is the same whichever of en
and bias_ok comes last only while WAKE is at least OK_HOLD, and the bench fails if it is not. After
en or bias_ok drops, ready must be low from the third edge after the one that samples the drop,
because of the synchroniser.

| Case | What it shows |
|---|---|
| offset crossings 0.3, 17.5, 31.2, 31.8, 45.9 and 62.7, comparator offsets ±0.37 to ±4.2 codes | searches and rule at fractional crossings with both signs of offset, x crossings from the same list |
| en before bias_ok | idle outputs and no strobe for 40 cycles, then ready 138 edges after bias_ok |
| bias_ok low for 5 cycles in the exchanged search | restart, idle outputs, ready low |
| bias_ok low for 1 cycle at +Yref | restart from a glitch |
| en low for 6 cycles at -Yref | restart on en |
| rst_n asserted in the straight search | every output at its reset value at once, ready 138 edges after release |
| en dropped after ready and raised with new crossings | recalibration |

The reset test asserts rst_n with the clock stopped and every input unknown, keeps it low over four
clock edges, releases it with en and bias_ok low for ten cycles, and then runs a whole calibration
and ten cycles past ready. Every output is read at each falling edge, and `unknown_outputs` is the
number of output ports that were ever x or z.

## Results

`signoff sim signoff/kerquad.toml logic` at commit 29a556d printed failures = 0 and
unknown_outputs = 0 (RTL in Icarus, about 1 s of CPU for the whole command). Every case reported
ready 138 cycles after the later of en and bias_ok, which at 10 MHz is the 13.8 µs that the cal
bench gives for t_cal.

The planted fault `tests/faults/no_inversion.patch` makes the exchanged search keep a bit on a low
decision, as the straight one does. On a copy of that commit with the patch applied and `make rtl`
run, the same command printed failures = 18 and logic_bench missed.

A SAR whose bias_ok hold is tied off passes this bench. With WAKE at 20 and OK_HOLD at 8 the hold
has always run out before WAKE ends, so it never gates the sequence at the default parameters.
