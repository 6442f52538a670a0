kerquad dac, DNL of every code transition over ten mismatch samples at tt, 27 C
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/dac.spice

.param vdd=3.3
.param vo=0.42
.option seed=1
.temp 27

* SUPPLIES
vdda vdda 0 {vdd}
vdiv vdiv 0 {vdd}
rmid1 vdiv vmid 1Meg
rmid2 vmid 0 1Meg
xcmid vmid 0 cap_cmim w=30u l=30u m=1

* REFERENCE
* 3.2 uA, the Vgs/R current of the bias block at tt and 27 C, mirrored to every sample
vbias vbias 0 {vdd}
iref xref 0 3.2u
xmr0 xref xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr1 ib1 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr2 ib2 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr3 ib3 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr4 ib4 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr5 ib5 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr6 ib6 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr7 ib7 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr8 ib8 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr9 ib9 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr10 ib10 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1

* CODE
* swept as a DC voltage, each bit through 100 Ohm like the up shifters' outputs
vcode code 0 0
bd0 s0 0 v={vdd * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))}
rd0 s0 d0 100
bd1 s1 0 v={vdd * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))}
rd1 s1 d1 100
bd2 s2 0 v={vdd * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))}
rd2 s2 d2 100
bd3 s3 0 v={vdd * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))}
rd3 s3 d3 100
bd4 s4 0 v={vdd * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))}
rd4 s4 d4 100
bd5 s5 0 v={vdd * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))}
rd5 s5 d5 100
ven sen 0 {vdd}
ren sen en 100

* OUTPUTS
* held at the folding node level of the whole chain at tt and 27 C, currents sensed by 0 V sources
vout hold 0 {vo}
vsp1 hold outp1 0
vsm1 hold outm1 0
vsp2 hold outp2 0
vsm2 hold outm2 0
vsp3 hold outp3 0
vsm3 hold outm3 0
vsp4 hold outp4 0
vsm4 hold outm4 0
vsp5 hold outp5 0
vsm5 hold outm5 0
vsp6 hold outp6 0
vsm6 hold outm6 0
vsp7 hold outp7 0
vsm7 hold outm7 0
vsp8 hold outp8 0
vsm8 hold outm8 0
vsp9 hold outp9 0
vsm9 hold outm9 0
vsp10 hold outp10 0
vsm10 hold outm10 0

* SAMPLES
* Every instance draws its own mismatch, so the ten DACs are ten samples of one run.
xdac1 vdda 0 ib1 en d0 d1 d2 d3 d4 d5 outp1 outm1 vmid dac
xdac2 vdda 0 ib2 en d0 d1 d2 d3 d4 d5 outp2 outm2 vmid dac
xdac3 vdda 0 ib3 en d0 d1 d2 d3 d4 d5 outp3 outm3 vmid dac
xdac4 vdda 0 ib4 en d0 d1 d2 d3 d4 d5 outp4 outm4 vmid dac
xdac5 vdda 0 ib5 en d0 d1 d2 d3 d4 d5 outp5 outm5 vmid dac
xdac6 vdda 0 ib6 en d0 d1 d2 d3 d4 d5 outp6 outm6 vmid dac
xdac7 vdda 0 ib7 en d0 d1 d2 d3 d4 d5 outp7 outm7 vmid dac
xdac8 vdda 0 ib8 en d0 d1 d2 d3 d4 d5 outp8 outm8 vmid dac
xdac9 vdda 0 ib9 en d0 d1 d2 d3 d4 d5 outp9 outm9 vmid dac
xdac10 vdda 0 ib10 en d0 d1 d2 d3 d4 d5 outp10 outm10 vmid dac

.option method=gear reltol=1e-4 rshunt=1e12
.save i(vsp1) i(vsm1) i(vsp2) i(vsm2) i(vsp3) i(vsm3) i(vsp4) i(vsm4) i(vsp5) i(vsm5) i(vsp6) i(vsm6) i(vsp7) i(vsm7) i(vsp8) i(vsm8) i(vsp9) i(vsm9) i(vsp10) i(vsm10) i(vdda) i(vbias)

.control
dc vcode 0 63 1
let carry = vector(10)
let sample = 0
let worst_all = 0
let supply = -i(vdda)

* DNL OF EVERY SAMPLE
foreach s 1 2 3 4 5 6 7 8 9 10
  let diff = i(vsm$s) - i(vsp$s)
  let lsb = (diff[63] - diff[0]) / 63
  let dnl = (diff[1,63] - diff[0,62]) / lsb - 1
  echo "sample = $s"
  let code = 1
  while code < 64
    let p = dnl[code - 1]
    echo "dac_dnl_code$&code = $&p"
    let code = code + 1
  end
  let worst = vecmax(abs(dnl))
  let carry[sample] = dnl[31]
  let p = lsb * 1e9
  echo "dac_lsb_na = $&p"
  echo "dac_dnl_max_lsb = $&worst"
  if worst > worst_all
    let worst_all = worst
  end
  let sample = sample + 1
end

* SUMMARY
echo "samples = 10"
echo "dac_dnl_max_lsb_all = $&worst_all"
let p = sqrt(mean(carry * carry))
echo "dac_dnl_rms_carry_31_32_lsb = $&p"
let p = mean(supply) / 10 * 1e6
echo "dac_vdda_per_sample_ua = $&p"
.endc
.end
