# dac: systematic DNL from unequal finger widths

## Failure

With nominal devices the DAC bench showed 0.20 LSB of DNL at 27 C and 0.27 LSB at -40 C, before any mismatch.

## Cause

The unit sources were drawn with the whole bit width in one or a few fingers (1 um for bit 0 up to 8 um per finger for bit 5). The narrow-width terms of the hv PMOS model move the current per micron of width, so the binary ratios were not exact.

## Fix

Every unit source and the PMOS diode were first redrawn with 1 um fingers at L = 5 um, with ng equal to the weight of the bit (1 to 32) and 7 for the diode. Nominal DNL fell to 0.01 LSB at -40, 27 and 85 C.

Each bit is now built from repeated instances of one 1/10 um unit (1 to 32 instances), so every unit also draws its own mismatch. The diode is one device of twelve 1 um fingers at the same length. The steering switches of a bit have 1 um of width a unit, which gives every unit the same drain voltage. The DAC bench (benches/blocks/dac.sp, tt, nominal devices) gives a largest DNL of 0.0001 LSB at 27 and 85 C and 0.003 LSB at -40 C. Over ten mismatch samples at tt, 27 C (benches/blocks/dac_mc.sp, seed 1) the largest DNL is 0.091 LSB and the rms DNL at the 31 to 32 carry is 0.048 LSB.

The units have since been grouped two to a kit device, which leaves the nominal DNL at 0.00001 LSB (note on the unit grouping and the half bit).
