cmfb block bench: common-mode loop around the ota, broken at the outputs
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/cmfb.spice
.include ../../build/netlist/ota.spice
.include ../../build/netlist/quad_out.spice

.param vdd=3.3 vddd=1.2 ib_ota=10u ib_cmfb=5u
.csparam supply={vdd}
.param vcm=0.8 zc=2.275 enl={vdd}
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

* OTA WITH INPUTS AT VCM AND MID-CODE TRIM
rip vcmx inp 1k
rim vcmx inm 1k
itp vdda trimp dc 9u
itm vdda trimm dc 9u
xota vdda 0 inp inm outp outm cmc ibo en trimp trimm vmid ota
xcp outp 0 cparasitic c=10p
xcm outm 0 cparasitic c=10p

* LOOP BREAK, DOUBLE INJECTION
vip fbp outp dc 0 ac 0
vim fbm outm dc 0 ac 0

* SENSE SIDE: OUTPUT QUAD INTO HELD VIRTUAL GROUNDS
vzp zgp 0 {zc+0.125}
vzm zgm 0 {zc-0.125}
va qa 0 {vcm}
vb qb 0 {vcm}
xqo zgp zgm fbm fbp qa qb 0 quad_out
xcmfb vdda 0 fbp fbm vcm cmc ibc en cmfb

* SECOND COPY FOR THE CURRENT INJECTION
rvcm2 vcmx vcm2 1k
rip2 vcmx inp2 1k
rim2 vcmx inm2 1k
itp2 vdda trimp2 dc 9u
itm2 vdda trimm2 dc 9u
xota2 vdda 0 inp2 inm2 outp2 outm2 cmc2 ibo2 en trimp2 trimm2 vmid ota
xcp2 outp2 0 cparasitic c=10p
xcm2 outm2 0 cparasitic c=10p
vip2 fbp2 outp2 dc 0 ac 0
vim2 fbm2 outm2 dc 0 ac 0
iip2 0 fbp2 dc 0 ac 0
iim2 0 fbm2 dc 0 ac 0
xqo2 zgp zgm fbm2 fbp2 qa qb 0 quad_out
xcmfb2 vdda 0 fbp2 fbm2 vcm2 cmc2 ibc2 en cmfb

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
  let icmfb = @n.xcmfb.xmp0.nsg13_hv_pmos[ids] + @n.xcmfb.xmp1.nsg13_hv_pmos[ids] + @n.xcmfb.xmp2.nsg13_hv_pmos[ids]
  let vocm_err_mv = ((v(outp)+v(outm))/2 - v(vcm))*1000
  let vcmc = v(cmc)
  let vt1 = v(xcmfb.t1)
  let gmd = @n.xcmfb.xma.nsg13_hv_pmos[gm]
  echo "i_cmfb = $&icmfb"
  echo "vout_cm_error_mv = $&vocm_err_mv"
  echo "v_cmc = $&vcmc"
  echo "v_tail_cmfb = $&vt1"
  echo "gm_sense_device = $&gmd"

  * COMMON-MODE LOOP, DOUBLE INJECTION AT THE OUTPUTS
  alter vip acmag=1
  alter vim acmag=1
  alter iip2 acmag=1
  alter iim2 acmag=1
  ac dec 20 10 1g
  let tv = -(v(outp)+v(outm))/(v(fbp)+v(fbm))
  let isum = i(vip2)+i(vim2)
  let ti = isum/(2-isum)
  let tcm = (ti*tv - 1)/(tv + ti + 2)
  let tcm_db = db(tcm)
  let tcm_ph = 180/pi*cph(tcm)
  meas ac t0_cm find tcm_db at=10
  meas ac ph_lf find tcm_ph at=10
  meas ac fc_cm when tcm_db=0
  meas ac ph_c find tcm_ph when tcm_db=0
  let pm_cm = 180 + ph_c
  echo "t0_cm_db = $&t0_cm"
  echo "phase_10hz = $&ph_lf"
  echo "fc_cm = $&fc_cm"
  echo "pm_cm = $&pm_cm"
  alter vip acmag=0
  alter vim acmag=0
  alter iip2 acmag=0
  alter iim2 acmag=0

  * OFF STATE, DAC OFF
  alter ven dc=0
  alter itp dc=0
  alter itm dc=0
  alter itp2 dc=0
  alter itm2 dc=0
  op
  let i_off = @n.xcmfb.xmp0.nsg13_hv_pmos[ids] + @n.xcmfb.xmp1.nsg13_hv_pmos[ids] + @n.xcmfb.xmp2.nsg13_hv_pmos[ids] + @n.xmr4.nsg13_hv_pmos[ids]
  let vcmc = v(cmc)
  echo "i_cmfb_off = $&i_off"
  echo "v_cmc_off = $&vcmc"
  alter itp2 dc=9u
  alter itm2 dc=9u
end
.endc
.end
