# Crossing: servo overdrive low at ss, -40 C, 3.0 V

## Failure

At ss, -40 C, 3.0 V with wcs passives (crossing ss_m40_3v0, which is also the sign-off corner
ss_cold) the lsbias block bench gives 0.396 V of quad_in overdrive and 0.500 V of quad_out
overdrive. The operating-point table of the architecture asks for 0.45 ± 0.05 V and
0.58 ± 0.05 V at every corner and temperature. The quad benches, run with the servo's gate
centres at the same crossing, leave 0.148 V (quad_in) and 0.128 V (quad_out) between the device
with its gate low and the triode edge, against the 0.15 V budget rule. This is the quad triode
margin of finding F6 in the review of the first cut, now measured at the crossing.

Both overdrives are inside their windows at the other three crossings, and with bcs passives at
the same process and temperature (0.417 V and 0.530 V). The half-scale error of the quads stays
at 0.37 %FS (quad_in) and 0.32 %FS (quad_out), so the miss costs linearity margin and does not
by itself fail a row of the specification.

The runs are `make crossings` at commit 0f2844e, nominal devices, no mismatch.

## Cause

Each servo loop holds its follower's output at vcm, plus Vgs of a quad replica near threshold
(M14, M15) at the reference current, plus the reference current through rppd (R1 and R2, R3 and
R4). The reference current is 2/5 of ib_servo. The overdrive therefore carries the replica's
Vgs - Vt and the I·R drop, and both fall at slow and cold corners.

| z chain, lsbias bench | tt, -40 C | ss, wcs, -40 C | ss, bcs, -40 C |
|---|---|---|---|
| reference current | 1.93 µA | 1.57 µA | 1.93 µA |
| replica Vgs - Vt | 0.330 V | 0.308 V | 0.338 V |
| I·R on R3 and R4 | 0.219 V | 0.196 V | 0.197 V |
| quad_out overdrive | 0.547 V | 0.500 V | 0.530 V |

- With temperature the replica's Vgs - Vt rises by about 0.3 mV/K at a fixed current while the
  I·R drop stays flat, so at tt the z overdrive climbs from 0.547 V at -40 C to 0.611 V at 85 C
  (0.437 to 0.470 V on x).
- At ss the flat current times rppd is 10 % lower than at tt with either passive corner, and with
  wcs passives the flat current itself is 18 % lower (4.09 µA against 4.98 µA), which also lowers
  the replica's Vgs - Vt.

Over the four crossings and the lsbias bench's own tt run at -40, 27 and 85 C, the z overdrive
spans 111 mV (0.500 V at ss_m40_3v0 to 0.611 V at tt, 85 C), more than the 100 mV window, so no
shift of the reference puts every crossing inside it.

The node voltages and currents in the table are operating-point reads at 38 µs of the lsbias
bench's transient, in copies of the crossing decks with those reads in place of the bench's own.

## Fix

Not made. Taking a PTAT share out of the reference current flattens the temperature slope. We
tried it on a copy of the lsbias netlist: M9 widened so that the current at 27 C stays near
2 µA, a 4 µm long PMOS on vgt sourcing into vgc, and R4 lengthened from 177 µm to 199 µm to
centre the z window. The lsbias bench at tt (-40, 27 and 85 C) and at the four crossings gave:

| Variant (M9 width, PMOS width) | quad_in overdrive | quad_out overdrive | step overshoot at ff, 85 C, 3.0 V |
|---|---|---|---|
| as built (3.2 µm, none, R4 177 µm) | 0.396 to 0.470 V | 0.500 to 0.611 V | 8.5 % |
| 4.2 µm, 2.0 µm | 0.413 to 0.462 V | 0.539 to 0.623 V | 9.3 % |
| 4.45 µm, 2.5 µm | 0.418 to 0.467 V | 0.545 to 0.622 V | 9.4 % |
| 4.83 µm, 3.3 µm | 0.425 to 0.476 V | 0.553 to 0.617 V | 9.7 % |

Every variant meets both windows, but the lower gate level at ff, 85 C lowers the followers'
current there, and the servo's step overshoot approaches its 10 % limit. The change also moves
the gate level of every quad at every corner (the z overdrive at tt, 27 C rises by about 27 mV),
so it needs the static, ls, stb, noise and startup benches at every corner and the whole and cal
benches before it can land. None of those were run with it.
