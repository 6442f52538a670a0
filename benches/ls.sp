kerquad level shifters and shift servo: 10 mV steps into the quad gates
.include ../spice/core.spice
.include ../spice/kerquad.spice
.param vz=0.5 x_dc=0 x_ac=0 y_dc=0 code=32 x_sine=0 t_step_x=2u t_step_z=3u t_step_cm=4u step_cm=0.01 step_x=0.02 step_z=0.02
.include analog.spice
vjoinp fbp outp 0
vjoinm fbm outm 0

.control
* OPERATING POINT, z AT ITS NOMINAL 0.5 V SO zgp IS THE HIGHEST GATE
op
let x_gate_v = v(xdut.xblocks.xgp)
let z_gate_high_v = v(xdut.xblocks.zgp)
let z_top_vds_v = v(vdda) - v(xdut.xblocks.zgp)
let x_top_vds_v = v(vdda) - v(xdut.xblocks.xgp)
* The servo's replicas stand in for the quads' thresholds, since the drawn core's devices
* carry no schematic names.
let ov_quad_in_v = v(xdut.xblocks.xgp) - v(vcm) - @n.xdut.xblocks.xservo.xm14.nsg13_hv_nmos[vth]
let ov_quad_out_zhigh_v = v(xdut.xblocks.zgp) - v(vcm) - @n.xdut.xblocks.xservo.xm15.nsg13_hv_nmos[vth]
print x_gate_v z_gate_high_v x_top_vds_v z_top_vds_v ov_quad_in_v ov_quad_out_zhigh_v

* STEPS OF 10 mV: xp AT 2 us, zp AT 3 us, vcm AND EVERY INPUT AT 4 us
tran 20n 30u
meas tran x_before find v(xdut.xblocks.xgp) at=1.9u
meas tran x_peak max v(xdut.xblocks.xgp) from=2u to=2.9u
meas tran x_after avg v(xdut.xblocks.xgp) from=2.7u to=2.9u
meas tran z_before find v(xdut.xblocks.zgp) at=2.9u
meas tran z_peak max v(xdut.xblocks.zgp) from=3u to=3.9u
meas tran z_after avg v(xdut.xblocks.zgp) from=3.7u to=3.9u
meas tran s_before find v(xdut.xblocks.xgp) at=3.9u
meas tran s_peak max v(xdut.xblocks.xgp) from=4u to=30u
meas tran s_after avg v(xdut.xblocks.xgp) from=26u to=30u
let overshoot_x_pct = 100 * (x_peak - x_after) / (x_after - x_before)
let overshoot_z_pct = 100 * (z_peak - z_after) / (z_after - z_before)
let overshoot_servo_pct = 100 * (s_peak - s_after) / (s_after - s_before)
let overshoot_pct = overshoot_x_pct
if overshoot_z_pct > overshoot_pct
  let overshoot_pct = overshoot_z_pct
end
if overshoot_servo_pct > overshoot_pct
  let overshoot_pct = overshoot_servo_pct
end
print overshoot_x_pct overshoot_z_pct overshoot_servo_pct overshoot_pct
.endc
