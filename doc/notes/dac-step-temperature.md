# dac: trim step follows absolute temperature

## Failure

The trim step of the whole chain (bias, DAC, core, followers, servo, x and y at vcm) doubled from cold to hot. At ss, -40 C, 3.0 V the output was -26.1 mV at code 0 and +26.1 mV at code 63 (0.83 mV a step), which covers less than three sigma of the OTA and comparator offsets together, while the step reached 1.74 mV at ff, 85 C. The runs were benches/blocks/trim_step_ss.sp, trim_step_tt.sp and trim_step_ff.sp with the bias and DAC of the first cut, nominal devices.

| Corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt, 3.3 V | 0.894 mV | 1.300 mV | 1.720 mV |
| ss, 3.0 V | 0.829 mV | 1.260 mV | 1.705 mV |
| ff, 3.6 V | 0.909 mV | 1.316 mV | 1.736 mV |

## Cause

The output step is 2·I_u/(G_L + gm·β), the unit current over the conductance that the trim current sees at the output. ib_dac was a copy of the PTAT current vgp, so I_u rose by 1.47 times from -40 to 85 C (tt). The OTA's gm follows the constant-gm bias (about 1/R), and does not rise with it. The quad load G_L follows the NMOS mobility, so the conductance also falls by 1.3 times from cold to hot. Both push the same way, and the step rose by 1.9 times.

## Fix

ib_dac is now a copy of the Vgs/R current vga (M66 at 10/4 um on vga, 3.2 µA at tt, 27 C). That current falls by 1.21 times from -40 to 85 C at tt, which cancels most of the fall in conductance, and it follows the rppd value like gm does. The unit was raised to 0.28 µA (M2 at 4.1/5 um into a diode of twelve unit fingers) to put the largest step near 1.86 mV. The same benches now give the steps below. The output at code 0 and 63 is 31.5 steps from zero, ±42.7 mV at ss, -40 C, and the 31 to 32 carry is 0.996 to 0.999 of a step everywhere. The static deck trims to within half a step, so the larger cold step raised static_err at ss_cold, -40 C from 0.95 %FS (sign-off run of commit 8961fbf) to 1.07 %FS (static bench, ss_cold, schematic), still inside the specification's 2 %FS.

| Corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt, 3.3 V | 1.568 mV | 1.669 mV | 1.693 mV |
| ss, 3.0 V | 1.356 mV | 1.694 mV | 1.859 mV |
| ff, 3.6 V | 1.416 mV | 1.510 mV | 1.527 mV |

The remaining spread (1.37 times) comes mostly from ss. There the Vgs/R loop of the bias leaves regulation at -40 and 27 C. In an operating-point run of the bias alone with diode loads (ss, 3.0 V, wcs resistors), M22, the vmid cascode above the follower M21, left nq2 within 1 mV of nx (0.603 and 0.602 V at -40 C), so M21 sat in triode and M20 carried 0.10 µA instead of about 3 µA. vga is then set by vmid minus the Vgs of M22, and it stays flat at ss (2.82, 2.93 and 2.81 µA at -40, 27 and 85 C) instead of falling with temperature. The same run with the gate of M22 tied to vdda gave 3.38, 3.10 and 2.81 µA. Scaled from the measured steps, that would put the ss, -40 C step near 1.63 mV. The whole chain was not run with that change.
