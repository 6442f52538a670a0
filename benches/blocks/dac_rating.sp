kerquad dac, bit edges through the up shifters at ss, -40 C, 3.6 V: terminal voltages and settling
.lib cornerMOShv.lib mos_ss
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include sg13g2_stdcell.spice
.include ../../build/netlist/lsup.spice
.include ../../build/netlist/dac.spice

.param vdd=3.6
.param vddd=1.08
.param vo=0.28
.param iref=2.82u
.temp -40

* SUPPLIES RAMPED FROM ZERO
* As in the whole bench, so that the floating source nodes of the bits start where they would
* on silicon and not where rshunt puts them in an operating point. vss is a named node so
* that the stress scan can read a voltage on it.
vvss vss 0 0
vdda vdda vss pwl(0 0 500n {vdd})
vddd vddd vss pwl(0 0 500n {vddd})
vdiv vdiv vss pwl(0 0 500n {vdd})
rmid1 vdiv vmid 1Meg
rmid2 vmid vss 1Meg
xcmid vmid vss cap_cmim w=30u l=30u m=1

* REFERENCE
* the bias block's Vgs/R current at ss, -40 C, from a PMOS mirror on its own supply
vbias vbias vss {vdd}
iref xref vss {iref}
xmr1 xref xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr2 ib xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xwib ib vss cparasitic c=50f

* ENABLE AND BITS THROUGH THE UP SHIFTERS
* Logic sources at vddd through 100 Ohm with 1 ns edges. en rises at 1 us with the code at 32,
* and from 3 us the code steps every 400 ns as the SAR would step it: a search that keeps every
* bit (48 56 60 62 63), the reset to mid code, a search that keeps none (16 8 4 2 1 0), the mean
* applied (32), a search that ends below the carry (16 24 28 30 31), the reset across the carry
* (32) and the mean applied back across it, 31 with the half bit (31.5).
ven sen vss pwl(0 0 1u 0 1.001u {vddd})
ren sen ben 100
xupen vdda vddd vss ben en vmid lsup
xwen en vss cparasitic c=50f
vb0 sb0 vss pwl(0n 0 500n 0 4600n 0 4601n {vddd} 5000n {vddd} 5001n 0 7000n 0 7001n {vddd} 7400n {vddd} 7401n 0 9800n 0 9801n {vddd} 10200n {vddd} 10201n 0 10600n 0 10601n {vddd})
vb1 sb1 vss pwl(0n 0 500n 0 4200n 0 4201n {vddd} 5000n {vddd} 5001n 0 6600n 0 6601n {vddd} 7000n {vddd} 7001n 0 9400n 0 9401n {vddd} 10200n {vddd} 10201n 0 10600n 0 10601n {vddd})
vb2 sb2 vss pwl(0n 0 500n 0 3800n 0 3801n {vddd} 5000n {vddd} 5001n 0 6200n 0 6201n {vddd} 6600n {vddd} 6601n 0 9000n 0 9001n {vddd} 10200n {vddd} 10201n 0 10600n 0 10601n {vddd})
vb3 sb3 vss pwl(0n 0 500n 0 3400n 0 3401n {vddd} 5000n {vddd} 5001n 0 5800n 0 5801n {vddd} 6200n {vddd} 6201n 0 8600n 0 8601n {vddd} 10200n {vddd} 10201n 0 10600n 0 10601n {vddd})
vb4 sb4 vss pwl(0n 0 500n 0 3000n 0 3001n {vddd} 5000n {vddd} 5001n 0 5400n 0 5401n {vddd} 5800n {vddd} 5801n 0 8200n 0 8201n {vddd} 10200n {vddd} 10201n 0 10600n 0 10601n {vddd})
vb5 sb5 vss pwl(0n 0 500n {vddd} 5400n {vddd} 5401n 0 7800n 0 7801n {vddd} 8200n {vddd} 8201n 0 10200n 0 10201n {vddd} 10600n {vddd} 10601n 0)
rb0 sb0 b0 100
xup0 vdda vddd vss b0 d0 vmid lsup
xw0 d0 vss cparasitic c=30f
rb1 sb1 b1 100
xup1 vdda vddd vss b1 d1 vmid lsup
xw1 d1 vss cparasitic c=30f
rb2 sb2 b2 100
xup2 vdda vddd vss b2 d2 vmid lsup
xw2 d2 vss cparasitic c=30f
rb3 sb3 b3 100
xup3 vdda vddd vss b3 d3 vmid lsup
xw3 d3 vss cparasitic c=30f
rb4 sb4 b4 100
xup4 vdda vddd vss b4 d4 vmid lsup
xw4 d4 vss cparasitic c=30f
rb5 sb5 b5 100
xup5 vdda vddd vss b5 d5 vmid lsup
xw5 d5 vss cparasitic c=30f
vbh sbh vss pwl(0n 0 10600n 0 10601n {vddd})
rbh sbh bh 100
xuph vdda vddd vss bh dh vmid lsup
xwh dh vss cparasitic c=30f

* OUTPUTS
* held at the folding node level of the trim step chain at ss, -40 C, currents sensed by 0 V sources
vout hold vss {vo}
vsp hold outp 0
vsm hold outm 0

xdac vdda vss ib en d0 d1 d2 d3 d4 d5 outp outm vmid dh dac

.option method=gear reltol=1e-4 rshunt=1e12

.control
tran 0.5n 11.0u uic
* a transient that stops early must not pass as a short run
let tend = time[length(time) - 1]
if tend < 10.99u
  echo "error: transient stopped at $&tend s"
  quit 1
end
let idiff = i(vsm) - i(vsp)

* STEP AND SETTLING OF EVERY CODE CHANGE
* The final value of each code is read 10 ns before the next edge. Half an LSB is the band.
let edges = vector(20)
let finals = vector(20)
let k = 0
while k < 20
  let edges[k] = 3u + k * 400n
  let ts = edges[k] + 390n
  meas tran fk find idiff at=$&ts
  let finals[k] = fk
  let k = k + 1
end
let lsb = (finals[4] - finals[11]) / 63
let p = lsb * 1e9
echo "dac_lsb_na = $&p"
let worst_settle = 0
let k = 0
while k < 20
  let t_from = edges[k]
  let t_to = edges[k] + 390n
  let band_hi = finals[k] + lsb / 2
  let band_lo = finals[k] - lsb / 2
  * a failed meas keeps its old value, so a band never crossed prints a negative time
  let thi = -1
  let tlo = -1
  meas tran thi when idiff=$&band_hi cross=last from=$&t_from to=$&t_to
  meas tran tlo when idiff=$&band_lo cross=last from=$&t_from to=$&t_to
  let tset = ((thi gt tlo) * thi + (thi le tlo) * tlo - edges[k]) * 1e9
  echo "dac_settle_ns_edge$&k = $&tset"
  if tset > worst_settle
    let worst_settle = tset
  end
  let k = k + 1
end
echo "dac_settle_max_ns = $&worst_settle"

* LARGEST TERMINAL VOLTAGE OF EVERY DEVICE AT NATIVE TIME POINTS
* The unit sources of a bit share all four nodes, so one entry stands for all of them.
set device = ( xm1 xm2 xm3 xm4 xm5 xmu0 xmsp0 xmsm0 xmp0a xmp0b xmn0b xmn0a xmu1 xmsp1 xmsm1 xmp1a xmp1b xmn1b xmn1a xmu2 xmsp2 xmsm2 xmp2a xmp2b xmn2b xmn2a xmu3 xmsp3 xmsm3 xmp3a xmp3b xmn3b xmn3a xmu4 xmsp4 xmsm4 xmp4a xmp4b xmn4b xmn4a xmu5 xmsp5 xmsm5 xmp5a xmp5b xmn5b xmn5a xmuh xmsph xmsmh xmpha xmphb xmnhb xmnha xmdp xmdm xmcp xmcm )
set drain = ( ib xdac.pd xdac.ns xdac.pd xdac.pd xdac.s0 xdac.tp xdac.tm xdac.u0 xdac.d0b xdac.d0b xdac.n0 xdac.s1 xdac.tp xdac.tm xdac.u1 xdac.d1b xdac.d1b xdac.n1 xdac.s2 xdac.tp xdac.tm xdac.u2 xdac.d2b xdac.d2b xdac.n2 xdac.s3 xdac.tp xdac.tm xdac.u3 xdac.d3b xdac.d3b xdac.n3 xdac.s4 xdac.tp xdac.tm xdac.u4 xdac.d4b xdac.d4b xdac.n4 xdac.s5 xdac.tp xdac.tm xdac.u5 xdac.d5b xdac.d5b xdac.n5 xdac.sh xdac.tp xdac.tm xdac.uh xdac.dhb xdac.dhb xdac.nh vss vss outp outm )
set gate = ( ib ib en xdac.pd en xdac.pd xdac.d0b d0 d0 vmid vmid d0 xdac.pd xdac.d1b d1 d1 vmid vmid d1 xdac.pd xdac.d2b d2 d2 vmid vmid d2 xdac.pd xdac.d3b d3 d3 vmid vmid d3 xdac.pd xdac.d4b d4 d4 vmid vmid d4 xdac.pd xdac.d5b d5 d5 vmid vmid d5 xdac.pd xdac.dhb dh dh vmid vmid dh en en vss vss )
set source = ( xdac.ns xdac.ns vss vdda vdda vdda xdac.s0 xdac.s0 vdda xdac.u0 xdac.n0 vss vdda xdac.s1 xdac.s1 vdda xdac.u1 xdac.n1 vss vdda xdac.s2 xdac.s2 vdda xdac.u2 xdac.n2 vss vdda xdac.s3 xdac.s3 vdda xdac.u3 xdac.n3 vss vdda xdac.s4 xdac.s4 vdda xdac.u4 xdac.n4 vss vdda xdac.s5 xdac.s5 vdda xdac.u5 xdac.n5 vss vdda xdac.sh xdac.sh vdda xdac.uh xdac.nh vss xdac.tp xdac.tm xdac.tp xdac.tm )
set body = ( vss vss vss vdda vdda vdda vdda vdda vdda xdac.u0 vss vss vdda vdda vdda vdda xdac.u1 vss vss vdda vdda vdda vdda xdac.u2 vss vss vdda vdda vdda vdda xdac.u3 vss vss vdda vdda vdda vdda xdac.u4 vss vss vdda vdda vdda vdda xdac.u5 vss vss vdda vdda vdda vdda xdac.uh vss vss xdac.tp xdac.tm xdac.tp xdac.tm )
set pair = ( vgs vds vgd vgb vdb vsb )
let worst_all = 0
let count = $#device
let n = 1
while n <= count
  set dn = $drain[$&n]
  set gn = $gate[$&n]
  set sn = $source[$&n]
  set bn = $body[$&n]
  * a node without a trace leaves its entry at -1, and the run stops there
  let volts = vector(6) - 1
  let volts[0] = vecmax(abs(v($gn) - v($sn)))
  let volts[1] = vecmax(abs(v($dn) - v($sn)))
  let volts[2] = vecmax(abs(v($gn) - v($dn)))
  let volts[3] = vecmax(abs(v($gn) - v($bn)))
  let volts[4] = vecmax(abs(v($dn) - v($bn)))
  let volts[5] = vecmax(abs(v($sn) - v($bn)))
  if vecmin(volts) < 0
    echo "error: no trace for a terminal of xdac.$device[$&n]"
    quit 1
  end
  let peak = vecmax(volts)
  let j = 0
  let which = 0
  while j < 6
    if volts[j] = peak
      let which = j + 1
    end
    let j = j + 1
  end
  set dv = $device[$&n]
  set pv = $pair[$&which]
  echo "xdac.$dv = $&peak V $pv"
  if peak > worst_all
    let worst_all = peak
    set worst_device = "xdac.$dv $pv"
  end
  let n = n + 1
end
echo "dac_devices_scanned = $&count"
echo "dac_max_any_v = $&worst_all"
echo "largest terminal voltage on $worst_device"

* SWITCH GATES AGAINST THE RAILS FROM EN ON
foreach node xdac.d0b xdac.d1b xdac.d2b xdac.d3b xdac.d4b xdac.d5b xdac.dhb d0 d1 d2 d3 d4 d5 dh
  let rise = v($node) - v(vdda)
  meas tran over max rise from=1u
  meas tran under min v($node) from=1u
  let p = over * 1e3
  echo "above_vdda_mv $node = $&p"
  let p = under * 1e3
  echo "below_vss_mv $node = $&p"
end
.endc
.end
