kerquad offset placed near each end of the trim range by a current into one folding node, ss, -40 C
.lib cornerMOShv.lib mos_ss
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.param vdd=3.0
.param vddd=1.08
.include ../../build/netlist/bias.spice
.include ../../build/netlist/lsbias.spice
.include ../../build/netlist/sw.spice
.include ../../build/netlist/swy.spice
.include ../../build/netlist/lsx.spice
.include ../../build/netlist/xcal.spice
.include ../../build/netlist/ls.spice
.include ../../build/netlist/ota.spice
.include ../../build/netlist/cmfb.spice
.include ../../build/netlist/quad_in.spice
.include ../../build/netlist/quad_out.spice
.include ../../build/netlist/dac.spice
.include ../../build/netlist/cmp.spice
.include ../../spice/core.spice
.include ../../spice/kerquad.spice

* WHOLE ANALOG CHAIN, LOOP CLOSED, X AND Y AT COMMON MODE
.param vz=0.5 x_dc=0 x_ac=0 y_dc=0 code=32 x_sine=0 t_step_cm=1 t_step_x=1 t_step_z=1 step_cm=0 step_x=0 step_z=0
.include ../analog.spice
vjoinp fbp outp 0
vjoinm fbm outm 0

* OFFSET CURRENTS INTO THE FOLDING NODES
iofsp 0 xdut.xblocks.trimp dc 0
iofsm 0 xdut.xblocks.trimm dc 0

.option method=gear reltol=1e-4 rshunt=1e12
.temp -40

.control
* Every vector is made before the first op, in the const plot, so that each later op still
* sees it.
let currents = vector(6)
let currents[0] = 0
let currents[1] = 0
let currents[2] = 13.7e-6
let currents[3] = 0
let currents[4] = 0
let currents[5] = 14.2e-6
let c = 0
let k = 0
let bit = 0
let weight = 1
let level = 0
let trial = 0
let search = 0
let out = 0
let raw = 0
let zero = 0
let ip = 0
let im = 0
let transresistance = 0

* NO CURRENT, THE LOW END AND THE HIGH END
let k = 0
while k < 3
  let ip = currents[2 * k]
  let im = currents[2 * k + 1]
  alter iofsp dc = $&ip
  alter iofsm dc = $&im

  * RAW OFFSET AT CODE 32, THE FIRST TRIAL
  let c = 32
  let bit = 0
  let weight = 1
  while bit < 6
    let level = 3.0 * (floor(c / weight) - 2 * floor(c / (2 * weight)))
    alter vt$&bit dc = $&level
    let weight = weight * 2
    let bit = bit + 1
  end
  op
  let raw = (v(outp) - v(outm)) * 1e3
  if k = 0
    let zero = raw
  end

  * SEARCH AS THE SAR DOES, EXACT COMPARATOR
  let search = 0
  let trial = 32
  while trial >= 1
    let c = search + trial
    let bit = 0
    let weight = 1
    while bit < 6
      let level = 3.0 * (floor(c / weight) - 2 * floor(c / (2 * weight)))
      alter vt$&bit dc = $&level
      let weight = weight * 2
      let bit = bit + 1
    end
    op
    let out = v(outp) - v(outm)
    if out < 0
      let search = c
    end
    let trial = trial / 2
  end

  let ipu = ip * 1e6
  let imu = im * 1e6
  echo "case = $&k"
  echo "i_trimp_ua = $&ipu"
  echo "i_trimm_ua = $&imu"
  echo "offset_raw_mv = $&raw"
  echo "search_code = $&search"
  if k > 0
    let transresistance = (raw - zero) / (ipu - imu)
    echo "transresistance_kohm = $&transresistance"
  end
  let k = k + 1
end
.endc
.end
