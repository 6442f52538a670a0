kerquad trim step of the whole analog chain through the offset DAC at ss, 3.0 V, -40, 27 and 85 C
.lib cornerMOShv.lib mos_ss
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include ../../build/netlist/bias.spice
.include ../../build/netlist/lsbias.spice
.include ../../build/netlist/sw.spice
.include ../../build/netlist/swy.spice
.include ../../build/netlist/ls.spice
.include ../../build/netlist/lsx.spice
.include ../../build/netlist/xcal.spice
.include ../../build/netlist/ota.spice
.include ../../build/netlist/cmfb.spice
.include ../../build/netlist/quad_in.spice
.include ../../build/netlist/quad_out.spice
.include ../../build/netlist/dac.spice
.include ../../build/netlist/cmp.spice
.include ../../spice/core.spice
.include ../../spice/kerquad.spice

* WHOLE ANALOG CHAIN, LOOP CLOSED, X AND Y AT COMMON MODE, X TRIM AT ITS ZERO CODE
.param vdd=3.0 vddd=1.08
.param vz=0.5 x_dc=0 x_ac=0 y_dc=0 code=32 x_sine=0 t_step_cm=1 t_step_x=1 t_step_z=1 step_cm=0 step_x=0 step_z=0
.include ../analog.spice
vjoinp fbp outp 0
vjoinm fbm outm 0

.option method=gear reltol=1e-4 rshunt=1e12
.save v(vdda) v(outp) v(outm) v(xdut.xblocks.trimp) v(xdut.xblocks.trimm)

.control
* Every vector is made before the first op, in the const plot, so that each later op still
* sees it.
let codes = vector(4)
let codes[0] = 0
let codes[1] = 31
let codes[2] = 32
let codes[3] = 63
let out = vector(4)
let supply = 0
let k = 0
let c = 0
let bit = 0
let weight = 1
let level = 0
let step = 0
let carry = 0
let folding = 0

* SUPPLY OF THE CORNER
op
let supply = v(vdda)

foreach t -40 27 85
  set temp=$t

  * OUTPUT AT FOUR CODES
  let k = 0
  while k < 4
    let c = codes[k]
    let bit = 0
    let weight = 1
    while bit < 6
      let level = supply * (floor(c / weight) - 2 * floor(c / (2 * weight)))
      alter vt$&bit dc = $&level
      let weight = weight * 2
      let bit = bit + 1
    end
    op
    let out[k] = v(outp) - v(outm)
    let folding = v(xdut.xblocks.trimp)
    let k = k + 1
  end

  let step = (out[3] - out[0]) / 63
  let carry = out[2] - out[1]
  let p0 = out[0] * 1e3
  let p31 = out[1] * 1e3
  let p32 = out[2] * 1e3
  let p63 = out[3] * 1e3
  let pstep = step * 1e3
  let pcarry = carry / step
  echo "temp = $t"
  echo "out_code0_mv = $&p0"
  echo "out_code31_mv = $&p31"
  echo "out_code32_mv = $&p32"
  echo "out_code63_mv = $&p63"
  echo "step_mv = $&pstep"
  echo "carry_31_32_steps = $&pcarry"
  echo "trimp_at_code63_v = $&folding"
end
.endc
.end
