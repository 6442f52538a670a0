kerquad distortion: 100 kHz full-scale x sine with y at full scale
.include ../spice/core.spice
.include ../spice/kerquad.spice
.param vz=0.5 x_dc=0 x_ac=0 y_dc=0 code=32 x_sine=0.25 t_step_cm=1 t_step_x=1 t_step_z=1 step_cm=0 step_x=0 step_z=0
.include analog.spice
vjoinp fbp outp 0
vjoinm fbm outm 0

* Trim found with both inputs at zero, as the SAR finds it
.include trim_search.spice

.control
alterparam y_dc = 0.25
reset
tran 5n 45u
write thd.raw v(outp) v(outm)
.endc
