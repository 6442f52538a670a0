kerquad x trim and y reference: step, range and settling of the x trim at +Yref and -Yref
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/bias.spice
.include ../../build/netlist/lsbias.spice
.include ../../build/netlist/ls.spice
.include ../../build/netlist/lsx.spice
.include ../../build/netlist/sw.spice
.include ../../build/netlist/swy.spice
.include ../../build/netlist/xcal.spice
.include ../../build/netlist/ota.spice
.include ../../build/netlist/cmfb.spice
.include ../../build/netlist/quad_in.spice
.include ../../build/netlist/quad_out.spice
.include ../../build/netlist/dac.spice
.include ../../build/netlist/cmp.spice
.include ../../spice/core.spice
.include ../../spice/kerquad.spice
.param vdd=3.3
.temp 27
.option method=gear reltol=1e-4 rshunt=1e12

* SUPPLY, COMMON MODE AND GAIN INPUT THROUGH 1 kOhm, INPUTS AT VCM
vvdda vdda 0 {vdd}
vcm_source cm_source 0 0.8
rcm cm_source vcm 1k
vzp zp_source 0 1.05
rzp zp_source zp 1k
vzm zm_source 0 0.55
rzm zm_source zm 1k
rxp cm_source xp 1k
rxm cm_source xm 1k
ryp cm_source yp 100
rym cm_source ym 100

* CONTROLS AT VDDA LEVEL THROUGH 100 Ohm, 1 ns EDGES
* Offset trim at 32 and inputs at vcm throughout. From 16 us: +Yref with x codes 32, 48, 0 and
* 63 a microsecond each, then -Yref with 32, 16, 0 and 63, then the reference off.
vhigh high 0 {vdd}
rbias_en high bias_en_h 100
rcore high core_en_h 100
rcal high cal_h 100
rt5 high t5_h 100
rlow 0 low 100
vx5 x5_source 0 pwl(0 {vdd} 17u {vdd} 17.001u {vdd} 18u {vdd} 18.001u 0 19u 0 19.001u {vdd} 21u {vdd} 21.001u 0 23u 0 23.001u {vdd} 24u {vdd})
vx4 x4_source 0 pwl(0 0 17u 0 17.001u {vdd} 18u {vdd} 18.001u 0 19u 0 19.001u {vdd} 20u {vdd} 20.001u 0 21u 0 21.001u {vdd} 22u {vdd} 22.001u 0 23u 0 23.001u {vdd} 24u {vdd} 24.001u 0)
vx3 x3_source 0 pwl(0 0 19u 0 19.001u {vdd} 20u {vdd} 20.001u 0 23u 0 23.001u {vdd} 24u {vdd} 24.001u 0)
rx5 x5_source x5_h 100
rx4 x4_source x4_h 100
rx3 x3_source x3_h 100
rx2 x3_source x2_h 100
rx1 x3_source x1_h 100
rx0 x3_source x0_h 100
vpos pos_source 0 pwl(0 0 16u 0 16.001u {vdd} 20u {vdd} 20.001u 0)
vneg neg_source 0 pwl(0 0 20u 0 20.001u {vdd} 24u {vdd} 24.001u 0)
rpos pos_source pos_h 100
rneg neg_source neg_h 100

* BLOCKS, COMPARATOR IDLE, 10 pF ON EACH OUTPUT
xdut vdda 0 vcm xp xm yp ym zp zm outp outm outp outm bias_en_h core_en_h cal_h low low
+ low low low low low t5_h decision servo_ok vmid x0_h x1_h x2_h x3_h x4_h x5_h pos_h neg_h low low
+ kerquad_blocks
xloadp outp 0 cap_cmim w=81.65u l=81.65u
xloadm outm 0 cap_cmim w=81.65u l=81.65u

.control
save v(outp) v(outm) v(xdut.yps) v(xdut.yms)
tran 10n 25u uic
let out = 1e3 * (v(outp) - v(outm))
let y = 1e3 * (v(xdut.yps) - v(xdut.yms))
let ycm = 1e3 * (v(xdut.yps) + v(xdut.yms)) / 2
meas tran off_mv avg out from=15.5u to=15.9u
meas tran ypos_mv avg y from=16.7u to=16.9u
meas tran yneg_mv avg y from=20.7u to=20.9u
meas tran ycm_pos_mv avg ycm from=16.7u to=16.9u
meas tran ycm_neg_mv avg ycm from=20.7u to=20.9u
meas tran pos32_mv avg out from=16.7u to=16.9u
meas tran pos48_mv avg out from=17.7u to=17.9u
meas tran pos48_at300n_mv find out at=17.3u
meas tran pos0_mv avg out from=18.7u to=18.9u
meas tran pos63_mv avg out from=19.7u to=19.9u
meas tran neg32_mv avg out from=20.7u to=20.9u
meas tran neg16_mv avg out from=21.7u to=21.9u
meas tran neg16_at300n_mv find out at=21.3u
meas tran neg0_mv avg out from=22.7u to=22.9u
meas tran neg63_mv avg out from=23.7u to=23.9u
let step_pos_mv = (pos0_mv - pos63_mv) / 63
let step_neg_mv = (neg63_mv - neg0_mv) / 63
let yref_asym_pct = 100 * (ypos_mv + yneg_mv) / (ypos_mv - yneg_mv)
let settle_pos_pct = 100 * (pos48_at300n_mv - pos48_mv) / (pos48_mv - pos32_mv)
let settle_neg_pct = 100 * (neg16_at300n_mv - neg16_mv) / (neg16_mv - neg32_mv)
let x_eq_code32_mv = (pos32_mv - neg32_mv) / 2
print off_mv ypos_mv yneg_mv ycm_pos_mv ycm_neg_mv yref_asym_pct step_pos_mv step_neg_mv
print pos0_mv pos63_mv neg0_mv neg63_mv x_eq_code32_mv settle_pos_pct settle_neg_pct
.endc
.end
