quad_out block bench: differential current into held virtual grounds
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/quad_out.spice

.param vdd=3.3 vddd=1.2
.param vcm=0.8 gc=2.276 vg=0 vs=0
.option method=gear reltol=1e-4

* GATES THROUGH 1 KOHM, CENTRE AT VCM + VT + 0.58 V
vgp gpx 0 dc {gc+vg/2}
vgm gmx 0 dc {gc-vg/2}
rgp gpx gp 1k
rgm gmx gm 1k

* SIGNAL PAIR THROUGH 100 OHM
vsp spx 0 dc {vcm+vs/2}
vsm smx 0 dc {vcm-vs/2}
rsp spx sp 100
rsm smx sm 100

* OTA VIRTUAL GROUNDS WITH THEIR NODE LOAD
va a 0 dc {vcm}
vb b 0 dc {vcm}
xca a 0 cparasitic c=1.2p
xcb b 0 cparasitic c=1.2p

xq gp gm sp sm a b 0 quad_out

.control
set temps = ( 27 -40 85 )
set gcs = ( 2.276 2.377 2.202 )
set tags = ( t27 m40 p85 )
define max2(p, q) (p + q + abs(p - q))/2
define min2(p, q) (p + q - abs(p - q))/2
set index = 0
foreach t $temps
  let index = $index + 1
  set index = "$&index"
  set gcv = $gcs[$index]
  set tag = $tags[1]
  if $t = -40
    set tag = $tags[2]
  end
  if $t = 85
    set tag = $tags[3]
  end
  echo "temp = $t"
  alterparam gc=$gcv
  alterparam vg=0.5
  alterparam vs=0.25
  reset
  option temp=$t
  op
  let idiff = i(va)-i(vb)
  let icm = i(va)+i(vb)
  let kq = idiff/(0.5*0.25)
  echo "idiff_fs_$tag = $&idiff"
  echo "icm_fs_$tag = $&icm"
  echo "k_eff_$tag = $&kq"
  let m1 = v(gp) - max2(v(sp), v(a)) - @n.xq.xm1.nsg13_hv_nmos[vth]
  let m2 = v(gm) - max2(v(sm), v(a)) - @n.xq.xm2.nsg13_hv_nmos[vth]
  let m3 = v(gm) - max2(v(sp), v(b)) - @n.xq.xm3.nsg13_hv_nmos[vth]
  let m4 = v(gp) - max2(v(sm), v(b)) - @n.xq.xm4.nsg13_hv_nmos[vth]
  let margin = min2(min2(m1, m2), min2(m3, m4))
  echo "triode_margin_$tag = $&margin"
  set i1 = "$&idiff"
  alterparam vs={0.25/2}
  reset
  option temp=$t
  op
  let idiff = i(va)-i(vb)
  let err = (idiff - $i1/2)/$i1*100
  echo "half_signal_error_pct_$tag = $&err"
  alterparam vg=0
  alterparam vs=0
  reset
  option temp=$t
  dc vsp 0.79 0.81 0.005
  let ga = deriv(i(va))
  meas dc g_a_half find ga at=0.8
  let gnode = 2*g_a_half
  echo "g_node_$tag = $&gnode"
end
.endc
.end
