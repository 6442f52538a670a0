kerquad drawn core alone: trim search by DC, then a 9 by 9 grid over the full input square
* Gate levels, bias currents and the DAC's total current as the shift servo, the bias block and
* the DAC give them at each corner, read at x = y = 0 from the ls bench's operating point
* (tt 3.3 V 27 C, ss_cold 3.0 V -40 C, ff_hot 3.6 V 85 C, seed 1). The corner is told apart by
* its supply, so a supply crossing keeps the levels of the nearest corner.
.param vcm=0.8 vz=0.5
.param xc={vdd < 3.15 ? 2.0545 : vdd > 3.45 ? 1.9424 : 2.0231}
.param zcp={vdd < 3.15 ? 2.4164 : vdd > 3.45 ? 2.3446 : 2.4079}
.param zcm={vdd < 3.15 ? 1.9168 : vdd > 3.45 ? 1.8452 : 1.9084}
.param ib_ota_ref={vdd < 3.15 ? 6.893u : vdd > 3.45 ? 13.484u : 9.957u}
.param ib_cmfb_ref={vdd < 3.15 ? 3.452u : vdd > 3.45 ? 6.753u : 4.987u}
.param idac={vdd < 3.15 ? 9.429u : vdd > 3.45 ? 18.534u : 13.663u}
.param dtrim=0

* SUPPLY AND REFERENCES
vvdda vdda 0 {vdd}
vmids vmid_source 0 {vdd / 2}
rmid vmid_source vmid 85k
vcms vcm_source 0 {vcm}
rcm vcm_source vcm 1k
ven en_source 0 {vdd}
ren en_source en 100

* DIFFERENTIAL SOURCES
vxd xd 0 dc 0
vyd yd 0 dc 0
exp xp_source xc_node xd 0 0.5
exm xm_source xc_node xd 0 -0.5
vxc xc_node 0 {xc}
eyp yp_source vcm_source yd 0 0.5
eym ym_source vcm_source yd 0 -0.5
vzp zp_source 0 {zcp}
vzm zm_source 0 {zcm}

* SOURCE IMPEDANCES
rxp xp_source xgp 1k
rxm xm_source xgm 1k
ryp yp_source yp 100
rym ym_source ym 100
rzp zp_source zgp 1k
rzm zm_source zgm 1k

* BIAS AND TRIM CURRENTS THROUGH PMOS MIRRORS
iota pota 0 {ib_ota_ref}
xmota1 pota pota vdda vdda sg13_hv_pmos w=8u l=4u ng=1 m=1
xmota2 ib_ota pota vdda vdda sg13_hv_pmos w=8u l=4u ng=1 m=1
icmfb pcmfb 0 {ib_cmfb_ref}
xmcmfb1 pcmfb pcmfb vdda vdda sg13_hv_pmos w=8u l=4u ng=1 m=1
xmcmfb2 ib_cmfb pcmfb vdda vdda sg13_hv_pmos w=8u l=4u ng=1 m=1
itp ptp 0 {idac / 2 + dtrim / 2}
xmtp1 ptp ptp vdda vdda sg13_hv_pmos w=8u l=5u ng=1 m=1
xmtp2 trimp ptp vdda vdda sg13_hv_pmos w=8u l=5u ng=1 m=1
itm ptm 0 {idac / 2 - dtrim / 2}
xmtm1 ptm ptm vdda vdda sg13_hv_pmos w=8u l=5u ng=1 m=1
xmtm2 trimm ptm vdda vdda sg13_hv_pmos w=8u l=5u ng=1 m=1

* CORE WITH ITS LOOP CLOSED AT fbp/fbm, 10 pF ON EACH OUTPUT
xdut vdda 0 vcm xgp xgm yp ym zgp zgm outp outm outp outm ib_ota ib_cmfb en trimp trimm vmid core
xloadp outp 0 cap_cmim w=81.65u l=81.65u
xloadm outm 0 cap_cmim w=81.65u l=81.65u

.control
* TRIM SEARCH
* Bisect the trim current difference until the output at x = y = 0 changes sign. Every vector
* is made before the first analysis so that it lives in the constant plot and outlasts each op.
let low = -4e-6
let high = 4e-6
let middle = 0
let out = 0
let out_low = 0
let step = 0
alterparam dtrim = $&low
reset
op
let out_low = v(outp) - v(outm)
while step < 18
  let middle = (low + high) / 2
  alterparam dtrim = $&middle
  reset
  op
  let out = v(outp) - v(outm)
  if out * out_low > 0
    let low = middle
    let out_low = out
  else
    let high = middle
  end
  let step = step + 1
end
let trim_ua = middle * 1e6
let offset_trimmed_mv = out * 1e3
print trim_ua offset_trimmed_mv

* GRID
dc vxd -0.25 0.25 0.0625 vyd -0.25 0.25 0.0625
write core.raw v(outp) v(outm) v(xp_source) v(xm_source) v(yp_source) v(ym_source)
.endc
