core bench: multiplier function, loop gains, x bandwidth, trim step
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/quad_in.spice
.include ../../build/netlist/quad_out.spice
.include ../../build/netlist/ota.spice
.include ../../build/netlist/cmfb.spice
.include ../../spice/core.spice

.param vdd=3.3 vddd=1.2 ib_ota=10u ib_cmfb=5u
.param vcm=0.8 xc=2.146 zc=2.276 vx=0 vy=0 vz=0.5 enl={vdd}
.option method=gear reltol=1e-4

* SUPPLIES
vdda vdda 0 {vdd}
vmids vmidx 0 {vdd/2}
rmid vmidx vmid 100k
vcms vcmx 0 {vcm}
rvcm vcmx vcm 1k

* BIAS CURRENTS THROUGH PMOS MIRRORS
iref1 pd1 0 {ib_ota}
xmr1 pd1 pd1 vdda vdda sg13_hv_pmos w=8u l=4u ng=1 m=1
xmr2 ibo pd1 vdda vdda sg13_hv_pmos w=8u l=4u ng=1 m=1
iref2 pd2 0 {ib_cmfb}
xmr3 pd2 pd2 vdda vdda sg13_hv_pmos w=8u l=4u ng=1 m=1
xmr4 ibc pd2 vdda vdda sg13_hv_pmos w=8u l=4u ng=1 m=1
xmr5 ibo2 pd1 vdda vdda sg13_hv_pmos w=8u l=4u ng=1 m=1
xmr6 ibc2 pd2 vdda vdda sg13_hv_pmos w=8u l=4u ng=1 m=1

* ENABLE
ven enx 0 dc {enl}
ren enx en 100

* X AND Z GATES AT THE SERVO OPERATING POINT, 1 KOHM
vxp xpx 0 dc {xc+vx/2} ac 0
vxm xmx 0 dc {xc-vx/2} ac 0
rxp xpx xgp 1k
rxm xmx xgm 1k
vzp zpx 0 dc {zc+vz/2}
vzm zmx 0 dc {zc-vz/2}
rzp zpx zgp 1k
rzm zmx zgm 1k

* Y THROUGH 100 OHM
vyp ypx 0 dc {vcm+vy/2}
vym ymx 0 dc {vcm-vy/2}
ryp ypx yp 100
rym ymx ym 100

* DAC AT MID CODE
itp vdda trimp dc 9u
itm vdda trimm dc 9u

* LOAD AND LOOP BREAK
xlp outp 0 cparasitic c=10p
xlm outm 0 cparasitic c=10p
vip fbp outp dc 0 ac 0
vim fbm outm dc 0 ac 0

* SECOND COPY FOR THE CURRENT INJECTION, SAME FIXTURE
rvcm2 vcmx vcm2 1k
rxp2 xpx xgp2 1k
rxm2 xmx xgm2 1k
rzp2 zpx zgp2 1k
rzm2 zmx zgm2 1k
ryp2 ypx yp2 100
rym2 ymx ym2 100
itp2 vdda trimp2 dc 9u
itm2 vdda trimm2 dc 9u
xlp2 outp2 0 cparasitic c=10p
xlm2 outm2 0 cparasitic c=10p
vip2 fbp2 outp2 dc 0 ac 0
vim2 fbm2 outm2 dc 0 ac 0
iip2 0 fbp2 dc 0 ac 0
iim2 0 fbm2 dc 0 ac 0
xcore2 vdda 0 vcm2 xgp2 xgm2 yp2 ym2 zgp2 zgm2 outp2 outm2 fbp2 fbm2 ibo2 ibc2 en trimp2 trimm2 vmid core

xcore vdda 0 vcm xgp xgm yp ym zgp zgm outp outm fbp fbm ibo ibc en trimp trimm vmid core

.control
set tags = ( t27 m40 p85 )
set temps = ( 27 -40 85 )
set xcs = ( 2.146 2.247 2.072 )
set zcs = ( 2.276 2.377 2.202 )
set index = 0
foreach t $temps
  let index = $index + 1
  set index = "$&index"
  set xcv = $xcs[$index]
  set zcv = $zcs[$index]
  set tag = $tags[1]
  if $t = -40
    set tag = $tags[2]
  end
  if $t = 85
    set tag = $tags[3]
  end
  alterparam xc=$xcv
  alterparam zc=$zcv
  echo "temp = $t"

  * FUNCTION
  alterparam vx=0.25
  alterparam vy=0.25
  reset
  option temp=$t
  op
  let vo = v(outp)-v(outm)
  let vab = (v(xcore.a)+v(xcore.b))/2
  let vocm = (v(outp)+v(outm))/2
  let idd = @n.xcore.xota.xmp0.nsg13_hv_pmos[ids] + @n.xcore.xota.xmp1.nsg13_hv_pmos[ids] + @n.xcore.xota.xmp2.nsg13_hv_pmos[ids] + @n.xcore.xota.xmp3.nsg13_hv_pmos[ids] + @n.xcore.xota.xmp4.nsg13_hv_pmos[ids] + @n.xcore.xcmfb.xmp0.nsg13_hv_pmos[ids] + @n.xcore.xcmfb.xmp1.nsg13_hv_pmos[ids] + @n.xcore.xcmfb.xmp2.nsg13_hv_pmos[ids]
  echo "vo_fs_fs_$tag = $&vo"
  echo "vab_cm_fs_fs_$tag = $&vab"
  echo "vout_cm_fs_fs_$tag = $&vocm"
  echo "idd_core_$tag = $&idd"
  set v1 = "$&vo"
  alterparam vy=0
  reset
  option temp=$t
  op
  let vo = v(outp)-v(outm)
  echo "vo_fs_0_$tag = $&vo"
  alterparam vx=0
  alterparam vy=0.25
  reset
  option temp=$t
  op
  let vo = v(outp)-v(outm)
  echo "vo_0_fs_$tag = $&vo"
  alterparam vx=-0.25
  reset
  option temp=$t
  op
  let vo = v(outp)-v(outm)
  echo "vo_mfs_fs_$tag = $&vo"
  let g = ($v1 - vo)/2/0.125
  echo "gain_$tag = $&g"

  * ZERO INPUT, OFFSET AND TRIM STEP
  alterparam vx=0
  alterparam vy=0
  reset
  option temp=$t
  op
  let vo = v(outp)-v(outm)
  let vab = (v(xcore.a)+v(xcore.b))/2
  let vocm = (v(outp)+v(outm))/2
  let vf = v(trimp)
  echo "vo_offset_$tag = $&vo"
  echo "vab_cm_zero_$tag = $&vab"
  echo "vout_cm_zero_$tag = $&vocm"
  echo "vfold_$tag = $&vf"
  set v0 = "$&vo"
  alter itp dc=10u
  alter itm dc=8u
  op
  let vo = v(outp)-v(outm)
  let ts = (vo - $v0)*1000
  echo "trim_mv_per_ua_$tag = $&ts"
  alter itp dc=9u
  alter itm dc=9u

  * DIFFERENTIAL LOOP, DOUBLE INJECTION AT OUTP/FBP
  alter vip acmag=1
  alter vim acmag=-1
  alter iip2 acmag=1
  alter iim2 acmag=-1
  ac dec 20 1k 1g
  let tv = -(v(outp)-v(outm))/(v(fbp)-v(fbm))
  let idf = i(vip2)-i(vim2)
  let ti = idf/(2-idf)
  let tdm = (ti*tv - 1)/(tv + ti + 2)
  let tdm_db = db(tdm)
  let tdm_ph = 180/pi*cph(tdm)
  meas ac t0_dm find tdm_db at=1k
  meas ac fc_dm when tdm_db=0
  meas ac ph_dm find tdm_ph when tdm_db=0
  let t0lin = 10^(t0_dm/20)
  let pm = 180 + ph_dm
  echo "t0_dm_$tag = $&t0lin"
  echo "fc_dm_$tag = $&fc_dm"
  echo "pm_dm_$tag = $&pm"
  set fc_dm_value = "$&fc_dm"

  * COMMON-MODE LOOP
  alter vim acmag=1
  alter iim2 acmag=1
  ac dec 20 1k 1g
  let tv = -(v(outp)+v(outm))/(v(fbp)+v(fbm))
  let isum = i(vip2)+i(vim2)
  let ti = isum/(2-isum)
  let tcm = (ti*tv - 1)/(tv + ti + 2)
  let tcm_db = db(tcm)
  let tcm_ph = 180/pi*cph(tcm)
  meas ac t0_cm find tcm_db at=1k
  meas ac fc_cm when tcm_db=0
  meas ac ph_cm find tcm_ph when tcm_db=0
  let pm = 180 + ph_cm
  echo "t0_cm_db_$tag = $&t0_cm"
  echo "fc_cm_$tag = $&fc_cm"
  echo "pm_cm_$tag = $&pm"
  let ratio = fc_cm / $fc_dm_value
  echo "cm_dm_crossover_ratio_$tag = $&ratio"
  alter vip acmag=0
  alter vim acmag=0
  alter iip2 acmag=0
  alter iim2 acmag=0

  * X BANDWIDTH, Y AT FULL SCALE
  alterparam vy=0.25
  reset
  option temp=$t
  alter vxp acmag=0.5
  alter vxm acmag=-0.5
  ac dec 20 1k 1g
  let hx = db(v(outp)-v(outm))
  meas ac hx0 find hx at=1k
  let hx3 = hx0 - 3
  meas ac bw_x when hx=hx3
  echo "bw_x_$tag = $&bw_x"
  alter vxp acmag=0
  alter vxm acmag=0
  alterparam vy=0
end
.endc
.end
