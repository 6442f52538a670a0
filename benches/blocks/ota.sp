ota block bench: quad_out load, cmfb servo, mid-code trim currents
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/ota.spice
.include ../../build/netlist/quad_out.spice
.include ../../build/netlist/cmfb.spice

.param vdd=3.3 vddd=1.2 ib_ota=10u ib_cmfb=5u
.csparam supply={vdd} mirrors={ib_ota+ib_cmfb}
.param vcm=0.8 vid=0 zc=2.275 enl={vdd}
.option method=gear reltol=1e-4

* SUPPLIES
vdda vdda 0 {vdd}
vmids vmidx 0 {vdd/2}
rmid vmidx vmid 100k

* BIAS CURRENT THROUGH A PMOS MIRROR
iref pd 0 {ib_ota}
xmr1 pd pd vdda vdda sg13_hv_pmos w=8u l=4u ng=1 m=1
xmr2 ib pd vdda vdda sg13_hv_pmos w=8u l=4u ng=1 m=1

* ENABLE
ven enx 0 dc {enl}
ren enx en 100

* INPUTS THROUGH 1 KOHM
vip ipx 0 dc {vcm+vid/2} ac 0.5
vim imx 0 dc {vcm-vid/2} ac -0.5
rip ipx inp 1k
rim imx inm 1k

* TRIM AT MID CODE
itp vdda trimp dc 9u
itm vdda trimm dc 9u

* COMMON-MODE SERVO
vcms vcmx 0 {vcm}
rvcm vcmx vcm 1k
iref2 pd2 0 {ib_cmfb}
xmr3 pd2 pd2 vdda vdda sg13_hv_pmos w=8u l=4u ng=1 m=1
xmr4 ibc pd2 vdda vdda sg13_hv_pmos w=8u l=4u ng=1 m=1
xcmfb vdda 0 outp outm vcm cmc ibc en cmfb

* LOAD: OUTPUT QUAD INTO HELD VIRTUAL GROUNDS, 10 PF
vzp zgp 0 {zc+0.125}
vzm zgm 0 {zc-0.125}
va qa 0 {vcm}
vb qb 0 {vcm}
xqo zgp zgm outm outp qa qb 0 quad_out
xcp outp 0 cparasitic c=10p
xcm outm 0 cparasitic c=10p

xota vdda 0 inp inm outp outm cmc ib en trimp trimm vmid ota

.control
set temps = ( 27 -40 85 )
foreach t $temps
  option temp=$t
  echo "temp = $t"
  alter ven dc=$&supply
  alter itp dc=9u
  alter itm dc=9u

  * OPERATING POINT
  op
  let iota = @n.xota.xmp0.nsg13_hv_pmos[ids] + @n.xota.xmp1.nsg13_hv_pmos[ids] + @n.xota.xmp2.nsg13_hv_pmos[ids] + @n.xota.xmp3.nsg13_hv_pmos[ids] + @n.xota.xmp4.nsg13_hv_pmos[ids]
  let gm_in = @n.xota.xmi1.nsg13_hv_pmos[gm]
  let i_in = @n.xota.xmi1.nsg13_hv_pmos[ids]
  let i_sink = @n.xota.xmn1.nsg13_hv_nmos[ids]
  let i_out = @n.xota.xmn3.nsg13_hv_nmos[ids]
  let vsat_sink = @n.xota.xmn1.nsg13_hv_nmos[vdss]
  let vsat_casc = @n.xota.xmn3.nsg13_hv_nmos[vdss]
  let vtail = v(xota.tail)
  let vfold = v(trimp)
  let vocm = (v(outp)+v(outm))/2
  let vbn = v(xota.vbn)
  let vcmc = v(cmc)
  echo "i_ota = $&iota"
  echo "gm_in = $&gm_in"
  echo "i_in = $&i_in"
  echo "i_sink = $&i_sink"
  echo "i_branch = $&i_out"
  echo "v_tail = $&vtail"
  echo "v_fold = $&vfold"
  echo "vdsat_sink = $&vsat_sink"
  echo "vdsat_cascode = $&vsat_casc"
  echo "v_out_cm = $&vocm"
  echo "v_bn = $&vbn"
  echo "v_cmc = $&vcmc"

  * OPEN-LOOP GAIN INTO THE QUAD LOAD
  ac dec 20 1k 1g
  let adm = v(outp)-v(outm)
  let adb = db(adm)
  let ph = 180/pi*cph(adm)
  meas ac a0_db find adb at=1k
  meas ac ugf when adb=0
  meas ac ph_ugf find ph when adb=0
  echo "a0_db = $&a0_db"
  echo "ugf = $&ugf"
  echo "phase_at_ugf = $&ph_ugf"
  let pm_ugf = 180 + ph_ugf
  echo "pm_at_ugf = $&pm_ugf"

  * SWING, GAIN HELD AT OUTP = 0.675 V
  dc vip 0.55 1.05 0.005
  let vo = v(outp)-v(outm)
  let gain = deriv(vo)
  meas dc g0 find gain at=0.8
  meas dc g_lo find gain when vo=-0.25
  meas dc vfold_min min v(trimp)
  meas dc vfold_max max v(trimp)
  let rel_lo = g_lo/g0
  echo "gain_ratio_at_outp_0675 = $&rel_lo"
  echo "v_fold_min_sweep = $&vfold_min"
  echo "v_fold_max_sweep = $&vfold_max"

  * TRIM, 1 UA MOVED FROM TRIMM TO TRIMP
  alter itp dc=8u
  alter itm dc=10u
  op
  let vo_t = v(outp)-v(outm)
  set t0 = "$&vo_t"
  alter itp dc=10u
  alter itm dc=8u
  op
  let vo_t = v(outp)-v(outm)
  set t1 = "$&vo_t"
  let trim_mv_per_ua = ($t1 - $t0)*1000/2
  echo "trim_open_loop_mv_per_ua = $&trim_mv_per_ua"

  * OFF STATE, DAC OFF
  alter ven dc=0
  alter itp dc=0
  alter itm dc=0
  op
  let idd_off = -i(vdda) - mirrors
  let ib_off = @n.xmr2.nsg13_hv_pmos[ids]
  let vop = v(outp)
  let vom = v(outm)
  echo "idd_off = $&idd_off"
  echo "ib_off = $&ib_off"
  echo "v_outp_off = $&vop"
  echo "v_outm_off = $&vom"
end
.endc
.end
