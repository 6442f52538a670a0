input switch block bench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/sw.spice

.param vdd=3.3
.param vddd=1.2
.param vcm=0.8
.param vlow=3.0
.param iq=30u
.csparam half={vdd/2}

* SERIES RON AT VDDA 3.0 V, CAL LOW
vsa vdda_a 0 {vlow}
vma vmid_a 0 {vlow/2}
vcala cal_a 0 0
vina inp_a 0 {vcm+0.125}
vinm inm_a 0 {vcm-0.125}
vcma vcm_a 0 {vcm}
iqa outp_a 0 {iq}
iqb outm_a 0 {iq}
xa vdda_a 0 inp_a inm_a outp_a outm_a vcm_a cal_a vmid_a sw

* SHUNT RON, CAL HIGH
vsb vdda_b 0 {vlow}
vmb vmid_b 0 {vlow/2}
vcalb cal_b 0 {vlow}
vcmb vcm_b 0 {vcm}
iqc vdda_b outp_b {iq}
xb vdda_b 0 vcm_b vcm_b outp_b outm_b vcm_b cal_b vmid_b sw

* EDGES, Y PATH LOADS
vsc vdda_c 0 {vdd}
vmc vmid_c 0 {vdd/2}
vcalc cal_s 0 pulse(0 {vdd} 1u 1n 1n 2u 4u)
rcalc cal_s cal_c 100
vinpc inp_s 0 {vcm+0.125}
vinmc inm_s 0 {vcm-0.125}
rinpc inp_s inp_c 100
rinmc inm_s inm_c 100
vcmc vcm_s 0 {vcm}
rcmc vcm_s vcm_c 1k
xc vdda_c 0 inp_c inm_c outp_c outm_c vcm_c cal_c vmid_c sw
rlp outp_c vcm_s 5k
rlm outm_c vcm_s 5k
xclp outp_c 0 cparasitic c=200f
xclm outm_c 0 cparasitic c=200f

.options method=gear reltol=1e-4
.control
save all
foreach t 27 -40 85
  set temp=$t
  echo "temp = $t"
  foreach level 0.675 0.8 0.925
    alter vina dc = $level
    op
    let ron = (v(inp_a) - v(outp_a)) / 30e-6
    echo "series_ron_at_$level = $&ron"
  end
  let ron_shunt = (v(outp_b) - v(vcm_b)) / 30e-6
  echo "shunt_ron = $&ron_shunt"
  tran 0.5n 4u
  meas tran t_cal_rise when v(cal_c)=$&half rise=1
  meas tran t_cal_fall when v(cal_c)=$&half fall=1
  meas tran t_off when v(xc.calb)=$&half fall=1
  meas tran t_on when v(xc.calb)=$&half rise=1
  meas tran vp_cal find v(outp_c) at=2.9u
  meas tran vp_run find v(outp_c) at=0.9u
  let band_to_cal = vp_cal + 0.1 * (vp_run - vp_cal)
  let band_to_run = vp_run - 0.1 * (vp_run - vp_cal)
  meas tran t_settle_cal when v(outp_c)=$&band_to_cal fall=1
  meas tran t_settle_run when v(outp_c)=$&band_to_run rise=1
  let delay_off = t_off - t_cal_rise
  let delay_on = t_on - t_cal_fall
  let to_vcm = t_settle_cal - t_cal_rise
  let to_input = t_settle_run - t_cal_fall
  let residual = vp_cal - 0.8
  echo "calb_delay_off = $&delay_off"
  echo "calb_delay_on = $&delay_on"
  echo "outp_90pct_to_vcm = $&to_vcm"
  echo "outp_90pct_to_input = $&to_input"
  echo "outp_offset_in_cal = $&residual"
end
.endc
.end
