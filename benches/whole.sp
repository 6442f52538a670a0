kerquad whole circuit: bias_en and en rise together, calibration, then a 3 by 3 DC grid
.include ../spice/core.spice
.include ../spice/kerquad.spice
.param vz=0.5 t_bias=1u t_en=1u t_clock=0 clock_cycles=265
.include macro.spice

* GRID, x FASTEST, ONE POINT EVERY 1.2 us FROM 27 us
* At ff_hot a point is still up to 0.7 mV from its final value 600 ns after its step, so each
* point is held 1.2 us and read over its last 300 ns.
vxp xp_source 0 pwl(0 0.8 27.000u 0.8000 27.010u 0.6750 28.200u 0.6750 28.210u 0.8000 29.400u 0.8000 29.410u 0.9250
+ 30.600u 0.9250 30.610u 0.6750 31.800u 0.6750 31.810u 0.8000 33.000u 0.8000 33.010u 0.9250
+ 34.200u 0.9250 34.210u 0.6750 35.400u 0.6750 35.410u 0.8000 36.600u 0.8000 36.610u 0.9250)
vxm xm_source 0 pwl(0 0.8 27.000u 0.8000 27.010u 0.9250 28.200u 0.9250 28.210u 0.8000 29.400u 0.8000 29.410u 0.6750
+ 30.600u 0.6750 30.610u 0.9250 31.800u 0.9250 31.810u 0.8000 33.000u 0.8000 33.010u 0.6750
+ 34.200u 0.6750 34.210u 0.9250 35.400u 0.9250 35.410u 0.8000 36.600u 0.8000 36.610u 0.6750)
vyp yp_source 0 pwl(0 0.8 27.000u 0.8000 27.010u 0.6750 30.600u 0.6750 30.610u 0.8000 34.200u 0.8000 34.210u 0.9250)
vym ym_source 0 pwl(0 0.8 27.000u 0.8000 27.010u 0.9250 30.600u 0.9250 30.610u 0.8000 34.200u 0.8000 34.210u 0.6750)

.control
* Every node at every time point, for the device stress scan. The SAR's events need no
* tighter truncation than the analog nodes.
option xtrtol=3
save allv
tran 20n 37.8u uic
write whole.raw
.endc
