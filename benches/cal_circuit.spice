.include ../spice/core.spice
.include ../spice/kerquad.spice
.param vz=0.5 t_bias=600n t_en=13.5u t_clock=12.5u clock_cycles=165
.include macro.spice

* INPUTS AT COMMON MODE, THEN THE GRID AT THE CODE THE SAR KEPT
.include cal_grid.spice
