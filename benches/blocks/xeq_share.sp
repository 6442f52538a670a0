kerquad x-equivalent offset: sensitivity to each x-path device's threshold
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/bias.spice
.include ../../build/netlist/lsbias.spice
.include ../../build/netlist/ls.spice
.include ../../build/netlist/lsx.spice
.include ../../build/netlist/swy.spice
.include ../../build/netlist/xcal.spice
.include ../../build/netlist/sw.spice
.include ../../build/netlist/ota.spice
.include ../../build/netlist/cmfb.spice
.include ../../build/netlist/quad_in.spice
.include ../../build/netlist/quad_out.spice
.include ../../build/netlist/dac.spice
.include ../../build/netlist/cmp.spice
.include ../../spice/core.spice
.include ../../spice/kerquad.spice
.param vdd=3.3 vz=0.5 x_dc=0 x_ac=0 y_dc=0 code=32 x_sine=0 t_step_cm=1 t_step_x=1 t_step_z=1
+ step_cm=0 step_x=0 step_z=0
.temp 27
.include ../analog.spice
vjoinp fbp outp 0
vjoinm fbm outm 0

.control
* x_eq is half the output change from y = -FS to y = +FS at x = 0. With k*yFS = 1 it reads
* as the output error at full-scale y.
dc vyd -0.25 0.25 0.5
let out = v(outp) - v(outm)
let base_mv = 1e3 * (out[1] - out[0]) / 2
set base = $&base_mv
echo "base $base"

* THRESHOLD SENSITIVITY, ONE DEVICE AT A TIME
foreach dev n.xdut.xblocks.xlsxp.xm1.nsg13_hv_pmos n.xdut.xblocks.xlsxm.xm1.nsg13_hv_pmos n.xdut.xblocks.xlsxp.xm2.nsg13_hv_pmos n.xdut.xblocks.xlsxp.xm3.nsg13_hv_nmos n.xdut.xblocks.xlsxm.xm3.nsg13_hv_nmos n.xdut.xblocks.xlsxp.xm4.nsg13_hv_nmos n.xdut.xblocks.xcore.xqi.xm1.nsg13_hv_nmos n.xdut.xblocks.xcore.xqi.xm2.nsg13_hv_nmos n.xdut.xblocks.xcore.xqi.xm3.nsg13_hv_nmos n.xdut.xblocks.xcore.xqi.xm4.nsg13_hv_nmos
  alter $dev delvto = 0.001
  dc vyd -0.25 0.25 0.5
  let out = v(outp) - v(outm)
  let sens = 1e3 * (out[1] - out[0]) / 2 - $base
  echo "sens $dev $&sens"
  alter $dev delvto = 0
end
.endc
.end
