shift servo block bench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/bias.spice
.include ../../build/netlist/lsbias.spice
.include ../../build/netlist/ls.spice

.param vdd=3.3
.param vddd=1.2
.param vcm=0.8
.param tstep=40u
.csparam half={vdd/2}

* SUPPLY, EN AND VCM
vsup vdda 0 {vdd}
ven en_s 0 pulse(0 {vdd} 1u 1n 1n 1 2)
ren en_s en 100
vcms vcm_s 0 pwl(0 {vcm} {tstep} {vcm} {tstep+1n} {vcm+0.01})
rcm vcm_s vcm 1k

* BIAS AND SERVO
xbias vdda 0 en ota cmfb dac servo ptat iok vmid bias
xdota ota ota 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xdcmfb cmfb cmfb 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xddac dac dac 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
vsl vdda vdda_sv 0
xsv vdda_sv 0 en vcm servo ptat iok vbpx vbnx vbpz vbnz ok vmid lsbias
xcok ok 0 cparasitic c=20f

* FOLLOWERS, X HIGH AND CENTRE, Z HIGH AND CENTRE
vxp xp_s 0 pwl(0 {vcm+0.125} {tstep} {vcm+0.125} {tstep+1n} {vcm+0.135})
vxm xm_s 0 pwl(0 {vcm} {tstep} {vcm} {tstep+1n} {vcm+0.01})
vzp zp_s 0 pwl(0 {vcm+0.25} {tstep} {vcm+0.25} {tstep+1n} {vcm+0.26})
vzm zm_s 0 pwl(0 {vcm} {tstep} {vcm} {tstep+1n} {vcm+0.01})
rxp xp_s xp 1k
rxm xm_s xm 1k
rzp zp_s zp 1k
rzm zm_s zm 1k
vixp vdda vdda_xp 0
vixm vdda vdda_xm 0
vizp vdda vdda_zp 0
vizm vdda vdda_zm 0
xlsxp vdda_xp 0 xp gxp vbpx vbnx ls
xlsxm vdda_xm 0 xm gxm vbpx vbnx ls
xlszp vdda_zp 0 zp gzp vbpz vbnz ls
xlszm vdda_zm 0 zm gzm vbpz vbnz ls

* QUAD GATE LOADS AND WIRE, SOURCES AND DRAINS AT VCM
vq vq 0 pwl(0 {vcm} {tstep} {vcm} {tstep+1n} {vcm+0.01})
xq1 vq gxp vq 0 sg13_hv_nmos w=11u l=10u ng=1 m=1
xq2 vq gxp vq 0 sg13_hv_nmos w=11u l=10u ng=1 m=1
xq3 vq gxm vq 0 sg13_hv_nmos w=11u l=10u ng=1 m=1
xq4 vq gxm vq 0 sg13_hv_nmos w=11u l=10u ng=1 m=1
xq5 vq gzp vq 0 sg13_hv_nmos w=4u l=10u ng=1 m=1
xq6 vq gzp vq 0 sg13_hv_nmos w=4u l=10u ng=1 m=1
xq7 vq gzm vq 0 sg13_hv_nmos w=4u l=10u ng=1 m=1
xq8 vq gzm vq 0 sg13_hv_nmos w=4u l=10u ng=1 m=1
xwxp gxp 0 cparasitic c=50f
xwxm gxm 0 cparasitic c=50f
xwzp gzp 0 cparasitic c=50f
xwzm gzm 0 cparasitic c=50f

.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(gxp) v(gxm) v(gzp) v(gzm) v(ok) v(en) v(vdda) v(xsv.outrx) v(xsv.refx) v(xsv.outrz) v(xsv.refz) v(xsv.vcmb) v(vcm)
+ i(vixp) i(vixm) i(vizp) i(vizm) i(vsl) v(vbpx) v(vbpz) v(vbnx) v(vbnz) v(vq)
+ @n.xq3.nsg13_hv_nmos[vth] @n.xq7.nsg13_hv_nmos[vth] @n.xlszp.xm2.nsg13_hv_pmos[vdss]
foreach t 27 -40 85
  set temp=$t
  tran 10n 80u
  echo "temp = $t"
  meas tran vt_in find @n.xq3.nsg13_hv_nmos[vth] at=39u
  meas tran vt_out find @n.xq7.nsg13_hv_nmos[vth] at=39u
  meas tran gate_xc find v(gxm) at=39u
  meas tran gate_zc find v(gzm) at=39u
  meas tran gate_xh find v(gxp) at=39u
  meas tran gate_zh find v(gzp) at=39u
  meas tran vcm_pin find v(vcm) at=39u
  meas tran vcm_buffered find v(xsv.vcmb) at=39u
  meas tran ix find i(vixm) at=39u
  meas tran iz find i(vizm) at=39u
  meas tran isv find i(vsl) at=39u
  meas tran err_x find v(xsv.outrx) at=39u
  meas tran ref_x find v(xsv.refx) at=39u
  meas tran err_z find v(xsv.outrz) at=39u
  meas tran ref_z find v(xsv.refz) at=39u
  meas tran i_off find i(vsl) at=0.9u
  meas tran ok_off find v(ok) at=0.9u
  meas tran t_en when v(en)=$&half rise=1
  meas tran t_ok when v(ok)=$&half rise=1
  meas tran peak_x max v(gxm) from=40u to=79u
  meas tran final_x find v(gxm) at=79.9u
  meas tran peak_z max v(gzm) from=40u to=79u
  meas tran final_z find v(gzm) at=79.9u
  let od_in = gate_xc - 0.8 - vt_in
  let od_out = gate_zc - 0.8 - vt_out
  let t_settle = t_ok - t_en
  let over_x = (peak_x - final_x) / (final_x - gate_xc) * 100
  let over_z = (peak_z - final_z) / (final_z - gate_zc) * 100
  let servo_error_x = err_x - ref_x
  let servo_error_z = err_z - ref_z
  let buffer_error = vcm_buffered - vcm_pin
  echo "vt_quad_in = $&vt_in"
  echo "vt_quad_out = $&vt_out"
  echo "quad_in_overdrive = $&od_in"
  echo "quad_out_overdrive = $&od_out"
  echo "x_gate_centre = $&gate_xc"
  echo "z_gate_centre = $&gate_zc"
  echo "highest_x_gate = $&gate_xh"
  echo "highest_z_gate = $&gate_zh"
  echo "x_follower_current = $&ix"
  echo "z_follower_current = $&iz"
  echo "servo_supply_current = $&isv"
  echo "servo_error_x = $&servo_error_x"
  echo "servo_error_z = $&servo_error_z"
  echo "vcm_buffer_error = $&buffer_error"
  echo "ok_settling_time = $&t_settle"
  echo "servo_off_current = $&i_off"
  echo "ok_with_en_low = $&ok_off"
  echo "step_overshoot_x_pct = $&over_x"
  echo "step_overshoot_z_pct = $&over_z"
end

* TOP-SOURCE HEADROOM OF THE Z FOLLOWER AT 3.0 V, 85 C
alterparam vdd=3.0
reset
save v(vdda) v(gzp) @n.xlszp.xm2.nsg13_hv_pmos[vdss]
set temp=85
tran 10n 39u
meas tran vdda_top find v(vdda) at=38u
meas tran gate_top find v(gzp) at=38u
let vsd_top = vdda_top - gate_top
meas tran vdsat_top find @n.xlszp.xm2.nsg13_hv_pmos[vdss] at=38u
meas tran gate_zh find v(gzp) at=38u
let margin = vsd_top - vdsat_top
echo "temp = $temp, vdda = $&vdda_top"
echo "highest_z_gate = $&gate_zh"
echo "z_top_source_vsd = $&vsd_top"
echo "z_top_source_vdsat = $&vdsat_top"
echo "z_top_source_margin = $&margin"
.endc
.end
