kerquad dac, code sweep, DNL and INL at tt, -40, 27 and 85 C
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/dac.spice

.param vdd=3.3
.param vddd=1.2
.param vo=0.42
.param tc=500n

* SUPPLIES
vdda vdda 0 {vdd}
vdiv vdiv 0 {vdd}
rmid1 vdiv vmid 1Meg
rmid2 vmid 0 1Meg
xcmid vmid 0 cap_cmim w=30u l=30u m=1

* REFERENCE
* 3.2 uA, the bias block's Vgs/R current at tt and 27 C, from a PMOS mirror on its own supply
vbias vbias 0 {vdd}
iref xref 0 3.2u
xmr1 xref xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr2 ib xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1

* CODE COUNTER
* code k is applied from k*tc to (k+1)*tc, en drops after code 63
vd0 s0 0 pulse(0 {vdd} {1*tc} 1n 1n {1*tc-1n} {2*tc})
vd1 s1 0 pulse(0 {vdd} {2*tc} 1n 1n {2*tc-1n} {4*tc})
vd2 s2 0 pulse(0 {vdd} {4*tc} 1n 1n {4*tc-1n} {8*tc})
vd3 s3 0 pulse(0 {vdd} {8*tc} 1n 1n {8*tc-1n} {16*tc})
vd4 s4 0 pulse(0 {vdd} {16*tc} 1n 1n {16*tc-1n} {32*tc})
vd5 s5 0 pulse(0 {vdd} {32*tc} 1n 1n {32*tc-1n} {64*tc})
ven sen 0 pwl(0 {vdd} {64*tc} {vdd} {64*tc+1n} 0)
rd0 s0 d0 100
rd1 s1 d1 100
rd2 s2 d2 100
rd3 s3 d3 100
rd4 s4 d4 100
rd5 s5 d5 100
ren sen en 100
* half bit held low, as in the searches
rdh 0 dh 100

* OUTPUTS
* held at the folding node level of the whole chain at tt and 27 C, the 0 V sources sense the currents
vout hold 0 {vo}
vsp hold outp 0
vsm hold outm 0

xdac vdda 0 ib en d0 d1 d2 d3 d4 d5 outp outm vmid dh dac

.option method=gear reltol=1e-4
.save v(d5) v(outp) v(outm) i(vsp) i(vsm) i(vdda) i(vbias) v(ib)

.control
foreach t 27 -40 85
  option temp=$t
  echo "temp = $t"

  * HEADROOM AT CODE 0
  dc vout 0.2 1.0 0.2
  let isum = -i(vsp)-i(vsm)
  meas dc isum_lo find isum at=0.2
  meas dc isum_mid find isum at=0.4
  meas dc isum_hi find isum at=1.0
  let p = isum_lo*1e6
  echo "dac_sum_at_0v2_ua = $&p"
  let p = isum_mid*1e6
  echo "dac_sum_at_0v4_ua = $&p"
  let p = isum_hi*1e6
  echo "dac_sum_at_1v0_ua = $&p"

  * CODE SWEEP
  tran 5n 34u
  let idiff = -i(vsp)+i(vsm)
  let isum = -i(vsp)-i(vsm)
  let codes = vector(64)
  let sums = vector(64)
  let k = 0
  while k < 64
    let ts = (k+0.9)*500n
    meas tran dk find idiff at=$&ts
    meas tran sk find isum at=$&ts
    let codes[k] = dk
    let sums[k] = sk
    let p = dk*1e6
    echo "dac_code_$&k = $&p"
    let k = k+1
  end
  let lsb = (codes[63]-codes[0])/63
  let dnl = vector(63)
  let inl = vector(64)
  let k = 0
  while k < 64
    let inl[k] = (codes[k]-codes[0])/lsb - k
    if k > 0
      let dnl[k-1] = (codes[k]-codes[k-1])/lsb - 1
    end
    let k = k+1
  end
  let p = lsb*1e6
  echo "dac_lsb_ua = $&p"
  let p = codes[0]*1e6
  echo "dac_diff_code0_ua = $&p"
  let p = codes[63]*1e6
  echo "dac_diff_code63_ua = $&p"
  let p = vecmax(abs(dnl))
  echo "dac_dnl_max_lsb = $&p"
  let p = vecmax(abs(inl))
  echo "dac_inl_max_lsb = $&p"
  let p = mean(sums)*1e6
  echo "dac_sum_mean_ua = $&p"
  let p = (vecmax(sums)-vecmin(sums))*1e9
  echo "dac_sum_spread_na = $&p"

  * SUPPLY, ON AND OFF
  meas tran ion avg i(vdda) from=31.2u to=31.9u
  meas tran ioff avg i(vdda) from=33.5u to=34u
  meas tran iboff avg i(vbias) from=33.5u to=34u
  meas tran ioutoff find isum at=33.9u
  let p = -ion*1e6
  echo "dac_vdda_on_ua = $&p"
  let p = -ioff*1e6
  echo "dac_vdda_off_ua = $&p"
  let p = -iboff*1e6-3.2
  echo "dac_ib_off_ua = $&p"
  let p = ioutoff*1e9
  echo "dac_out_off_na = $&p"

  * BIT EDGE
  * settling to half an LSB after the code 31 to 32 step, which carries the coupling spikes
  let band_hi = codes[32]+lsb/2
  let band_lo = codes[32]-lsb/2
  let thi = 16.0005u
  let tlo = 16.0005u
  meas tran thi when idiff=$&band_hi cross=last from=16u to=16.4u
  meas tran tlo when idiff=$&band_lo cross=last from=16u to=16.4u
  let tset = (thi gt tlo)*thi + (thi le tlo)*tlo
  let p = (tset-16.0005u)*1e9
  echo "dac_msb_settle_ns = $&p"
end
.endc
.end
