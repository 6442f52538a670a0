# core layout: thick-oxide marker too narrow on the tap ring

## Failure

The first quad drawn alone failed DRC with one TGO.f error (ThickGateOx width 0.86 µm) on the
top side of its tap ring. The run was `signoff run --only drc,lvs` on a configuration that held
quad_in alone, which is not kept.

## Cause

Magic writes ThickGateOx around every hv diffusion, and the tap ring counts as one. The
generator's minimum ring diffusion is 0.3 µm wide, and with the marker's 0.27 µm bloat on each
side the strip of marker over the ring is 0.84 µm wide, under the rule.

## Fix

The rings are drawn with a 0.4 µm diffusion (diff_width 0.4), which gives a 0.94 µm marker. DRC
of the quad then passed.
