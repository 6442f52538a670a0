# dac_disable: a not-a-number iterate while the core's up shifter flips

## Failure

The sign-off run of commit 13d446b on the landing machine stopped the dac_disable row at
ss_cold, 3.6 V: "Timestep too small; time = 1.71077e-05, timestep = 1.25e-20: trouble with node
vcm". Two sign-off runs on this machine of the same circuit (clean clones of 0f3e041 and
bd773b1) had passed the same row at 3.611 V.

## What was run

- Magic writes the extracted core's 412 capacitors in a different order, and with their nodes
  either way round, from one extraction to the next: the two clean clones above hold the same
  capacitors in two orders.
- The run folder of the bd773b1 run (deck and cells.spice as signoff wrote them), run by ngspice
  alone with the capacitor lines of the extracted core shuffled by fixed seeds: 2 of 27 orders
  stopped, both at 1.71077e-05 s with the same message as the landing run. The unshuffled
  order under three glibc settings (no FMA, no AVX, baseline x86-64) ran through.
- `set ngdebug` on one stopping order printed "non-convergence, node vcm is nan" ten times, the
  most it prints, before the stop. vcm is the first node of the matrix that a source does not fix.
- The same order under gdb, with the invalid-operation trap unmasked 15 s into the run: the
  first invalid operation came at 17.10 µs, where the run stops. With the trap unmasked 40 s in,
  it was a logarithm of -4.06 in the PSP 103 evaluation of xblocks.xcore.X18 (the OTA's bias
  cascode XMP5), in the Newton iterate at 1.71088e-05 s. That iterate held the device's drain
  and body at -124 V, its gate (vmid) at -84 V, its source at 72.6 V and an internal body node at
  1,823 V, so it was wrong everywhere, not at that device. A DC sweep of that
  device alone at ss, -40 C (drain with body, and source, each from -8 to 8 V in 0.1 V steps, at
  eight gate voltages from -6 to 6 V) gave a number at every point.
- In the last accepted points before the stop, only the core's up shifter (xup_core) moved
  fast: outb fell from 3.59 to 2.76 V and u2 from 3.59 to 2.97 V in 4 ns, steps of 0.4 to
  0.8 ns, at the start of the seventh enable pulse.
- Raising the transient iteration limit from 10 to 40 left the same stop at the same time.

## Cause

The stop is numerical, and it is set off where the up shifter's cross-coupled pair regenerates.
Its four internal nets (u1, u2, n1, n2) and outb carried only gate and junction capacitance,
a few fF, since the cell is not drawn and had no wire loads inside it. Within one Newton step
the linear solve returned an iterate hundreds of volts off, the PSP model took a logarithm of a
negative number there, and the retries down to 1.25e-20 s did not recover. Whether
the solver's stale pivot order or the pair's own near-singular Jacobian gave the wild iterate
was not separated: the KLU solver (`.option klu`) carried both stopping orders through, and so
did each circuit change below, which does not tell the two apart. Which order stops is set by the
order of the extracted capacitors, which is why one commit passed here and failed on landing.

## Fix

- lsup carries estimated wire loads of 3 fF (kit cparasitic) on u1, u2, n1, n2 and outb, about
  30 µm of route each at 0.1 fF per µm, the rule for a cell until it is drawn. With them, the
  two stopping orders ran through, and so did 40 further shuffled orders (seeds 200 to 239),
  all on the bd773b1 run folder with the five loads added.
- The extraction now puts the capacitors in one fixed order (scripts/sort_caps.py, run by
  `make extract`), so every run of a commit simulates the same netlist: three extractions of
  one layout gave one file.
- `signoff sim signoff/kerquad.toml dac_disable --corner ss_cold --at vdd=3.6 -j 1` on commit
  1572148, which has both: 3.6105 V, met (at most 3.63 V). Its run folder ran through under two
  glibc settings (no FMA, baseline x86-64) and with four shuffled orders (seeds 301 to 304).
- vcm, the one net between four blocks (servo, x switches, x trim, core) that had no estimated
  wire load, now has 100 fF, as vmid and the followers' bias nets have. On its own it had also
  carried the two stopping orders through. The same sim with it, on the commit of this note:
  3.6105 V; its run folder ran through without FMA and with six shuffled orders (seeds 401 to 406).

Not done: the other cells that are not drawn still carry no wire loads on their internal nets,
only on the nets between blocks.
