kerquad dac, settling after en at code 63, tt at -40, 27 and 85 C
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/dac.spice

.param vdd=3.3
.param vo=0.42
.param iref=3.2u

* SUPPLIES
vdda vdda 0 {vdd}
vdiv vdiv 0 {vdd}
rmid1 vdiv vmid 1Meg
rmid2 vmid 0 1Meg
xcmid vmid 0 cap_cmim w=30u l=30u m=1

* REFERENCE
* the bias block's Vgs/R current at the corner and 27 C, from a PMOS mirror on its own supply
vbias vbias 0 {vdd}
iref xref 0 {iref}
xmr1 xref xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr2 ib xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1

* CODE 63, EN RISES AT 100 ns
vd d 0 {vdd}
rd0 d d0 100
rd1 d d1 100
rd2 d d2 100
rd3 d d3 100
rd4 d d4 100
rd5 d d5 100
ven sen 0 pwl(0 0 100n 0 101n {vdd})
ren sen en 100
* half bit held low, as in the searches
rdh 0 dh 100

* OUTPUTS
vout hold 0 {vo}
vsp hold outp 0
vsm hold outm 0

xdac vdda 0 ib en d0 d1 d2 d3 d4 d5 outp outm vmid dh dac

.option method=gear reltol=1e-4 rshunt=1e12
.save i(vsp) i(vsm) v(xdac.pd)

.control
foreach t -40 27 85
  option temp=$t
  tran 2n 6u
  let idiff = i(vsm) - i(vsp)
  meas tran final find idiff at=5.9u
  * half an LSB of the differential current is final/63 at code 63
  let band = final * (1 - 1 / 63)
  * a failed meas keeps its old value, so a miss prints a negative time
  let tband = -1
  meas tran tband when idiff=$&band cross=1
  let p = (tband - 101n) * 1e9
  echo "temp = $t"
  echo "dac_en_settle_ns = $&p"
end
.endc
.end
