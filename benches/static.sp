kerquad static error: DC trim search, then a 9 by 9 grid over the full input square
.include ../spice/core.spice
.include ../spice/kerquad.spice
.param vz=0.5 x_dc=0 x_ac=0 y_dc=0 code=32 x_sine=0 t_step_cm=1 t_step_x=1 t_step_z=1 step_cm=0 step_x=0 step_z=0
.include analog.spice
vjoinp fbp outp 0
vjoinm fbm outm 0

.include trim_search.spice

.control
dc vxd -0.25 0.25 0.0625 vyd -0.25 0.25 0.0625
write static.raw v(outp) v(outm) v(xp_source) v(xm_source) v(yp_source) v(ym_source) v(xdut.xblocks.trimp) v(xdut.xblocks.trimm)
.endc
