kerquad dac, DNL of every code transition and the half bit's weight over 30 mismatch samples at tt, 27 C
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
xmr11 ib11 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr12 ib12 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr13 ib13 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr14 ib14 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr15 ib15 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr16 ib16 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr17 ib17 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr18 ib18 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr19 ib19 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr20 ib20 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr21 ib21 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr22 ib22 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr23 ib23 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr24 ib24 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr25 ib25 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr26 ib26 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr27 ib27 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr28 ib28 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr29 ib29 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1
xmr30 ib30 xref vbias vbias sg13_hv_pmos w=10u l=4u ng=1 m=1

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
vhalf sh 0 {vdd}
rdh sh dh 100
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
vsp11 hold outp11 0
vsm11 hold outm11 0
vsp12 hold outp12 0
vsm12 hold outm12 0
vsp13 hold outp13 0
vsm13 hold outm13 0
vsp14 hold outp14 0
vsm14 hold outm14 0
vsp15 hold outp15 0
vsm15 hold outm15 0
vsp16 hold outp16 0
vsm16 hold outm16 0
vsp17 hold outp17 0
vsm17 hold outm17 0
vsp18 hold outp18 0
vsm18 hold outm18 0
vsp19 hold outp19 0
vsm19 hold outm19 0
vsp20 hold outp20 0
vsm20 hold outm20 0
vsp21 hold outp21 0
vsm21 hold outm21 0
vsp22 hold outp22 0
vsm22 hold outm22 0
vsp23 hold outp23 0
vsm23 hold outm23 0
vsp24 hold outp24 0
vsm24 hold outm24 0
vsp25 hold outp25 0
vsm25 hold outm25 0
vsp26 hold outp26 0
vsm26 hold outm26 0
vsp27 hold outp27 0
vsm27 hold outm27 0
vsp28 hold outp28 0
vsm28 hold outm28 0
vsp29 hold outp29 0
vsm29 hold outm29 0
vsp30 hold outp30 0
vsm30 hold outm30 0

* SAMPLES
* Every instance draws its own mismatch, so the 30 DACs are 30 samples of one run.
xdac1 vdda 0 ib1 en d0 d1 d2 d3 d4 d5 outp1 outm1 vmid dh dac
xdac2 vdda 0 ib2 en d0 d1 d2 d3 d4 d5 outp2 outm2 vmid dh dac
xdac3 vdda 0 ib3 en d0 d1 d2 d3 d4 d5 outp3 outm3 vmid dh dac
xdac4 vdda 0 ib4 en d0 d1 d2 d3 d4 d5 outp4 outm4 vmid dh dac
xdac5 vdda 0 ib5 en d0 d1 d2 d3 d4 d5 outp5 outm5 vmid dh dac
xdac6 vdda 0 ib6 en d0 d1 d2 d3 d4 d5 outp6 outm6 vmid dh dac
xdac7 vdda 0 ib7 en d0 d1 d2 d3 d4 d5 outp7 outm7 vmid dh dac
xdac8 vdda 0 ib8 en d0 d1 d2 d3 d4 d5 outp8 outm8 vmid dh dac
xdac9 vdda 0 ib9 en d0 d1 d2 d3 d4 d5 outp9 outm9 vmid dh dac
xdac10 vdda 0 ib10 en d0 d1 d2 d3 d4 d5 outp10 outm10 vmid dh dac
xdac11 vdda 0 ib11 en d0 d1 d2 d3 d4 d5 outp11 outm11 vmid dh dac
xdac12 vdda 0 ib12 en d0 d1 d2 d3 d4 d5 outp12 outm12 vmid dh dac
xdac13 vdda 0 ib13 en d0 d1 d2 d3 d4 d5 outp13 outm13 vmid dh dac
xdac14 vdda 0 ib14 en d0 d1 d2 d3 d4 d5 outp14 outm14 vmid dh dac
xdac15 vdda 0 ib15 en d0 d1 d2 d3 d4 d5 outp15 outm15 vmid dh dac
xdac16 vdda 0 ib16 en d0 d1 d2 d3 d4 d5 outp16 outm16 vmid dh dac
xdac17 vdda 0 ib17 en d0 d1 d2 d3 d4 d5 outp17 outm17 vmid dh dac
xdac18 vdda 0 ib18 en d0 d1 d2 d3 d4 d5 outp18 outm18 vmid dh dac
xdac19 vdda 0 ib19 en d0 d1 d2 d3 d4 d5 outp19 outm19 vmid dh dac
xdac20 vdda 0 ib20 en d0 d1 d2 d3 d4 d5 outp20 outm20 vmid dh dac
xdac21 vdda 0 ib21 en d0 d1 d2 d3 d4 d5 outp21 outm21 vmid dh dac
xdac22 vdda 0 ib22 en d0 d1 d2 d3 d4 d5 outp22 outm22 vmid dh dac
xdac23 vdda 0 ib23 en d0 d1 d2 d3 d4 d5 outp23 outm23 vmid dh dac
xdac24 vdda 0 ib24 en d0 d1 d2 d3 d4 d5 outp24 outm24 vmid dh dac
xdac25 vdda 0 ib25 en d0 d1 d2 d3 d4 d5 outp25 outm25 vmid dh dac
xdac26 vdda 0 ib26 en d0 d1 d2 d3 d4 d5 outp26 outm26 vmid dh dac
xdac27 vdda 0 ib27 en d0 d1 d2 d3 d4 d5 outp27 outm27 vmid dh dac
xdac28 vdda 0 ib28 en d0 d1 d2 d3 d4 d5 outp28 outm28 vmid dh dac
xdac29 vdda 0 ib29 en d0 d1 d2 d3 d4 d5 outp29 outm29 vmid dh dac
xdac30 vdda 0 ib30 en d0 d1 d2 d3 d4 d5 outp30 outm30 vmid dh dac

.option method=gear reltol=1e-4 rshunt=1e12
.save i(vsp1) i(vsm1) i(vsp2) i(vsm2) i(vsp3) i(vsm3) i(vsp4) i(vsm4) i(vsp5) i(vsm5) i(vsp6) i(vsm6) i(vsp7) i(vsm7) i(vsp8) i(vsm8) i(vsp9) i(vsm9) i(vsp10) i(vsm10) i(vsp11) i(vsm11) i(vsp12) i(vsm12) i(vsp13) i(vsm13) i(vsp14) i(vsm14) i(vsp15) i(vsm15) i(vsp16) i(vsm16) i(vsp17) i(vsm17) i(vsp18) i(vsm18) i(vsp19) i(vsm19) i(vsp20) i(vsm20) i(vsp21) i(vsm21) i(vsp22) i(vsm22) i(vsp23) i(vsm23) i(vsp24) i(vsm24) i(vsp25) i(vsm25) i(vsp26) i(vsm26) i(vsp27) i(vsm27) i(vsp28) i(vsm28) i(vsp29) i(vsm29) i(vsp30) i(vsm30) i(vdda) i(vbias)

.control
* HALF BIT HIGH AROUND THE CARRY
* Only codes 30 to 33 are run with the half bit high, since every DC point of this deck needs
* gmin stepping. The vectors stay in plot dc1 for the full sweep that follows.
dc vcode 30 33 1
foreach s 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let high$s = i(vsm$s) - i(vsp$s)
end
alter vhalf dc = 0
dc vcode 0 63 1

let count = 30
let carry = vector(count)
let half = vector(count)
let half_carry = vector(count)
let sample = 0
let worst_all = 0
let supply = -i(vdda)

* DNL OF EVERY SAMPLE
foreach s 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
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

  * HALF BIT
  * its weight in LSB over codes 30 to 33, and the half step from 31 with the half bit to 32
  let high = dc1.high$s
  let steps = (high - diff[30,33]) / lsb
  let half[sample] = mean(steps)
  let half_carry[sample] = (diff[32] - high[1]) / lsb * 2 - 1
  let p = lsb * 1e9
  echo "dac_lsb_na = $&p"
  echo "dac_dnl_max_lsb = $&worst"
  let p = half[sample]
  echo "dac_half_weight_lsb = $&p"
  let p = half_carry[sample]
  echo "dac_half_dnl_31h_32 = $&p"
  if worst > worst_all
    let worst_all = worst
  end
  let sample = sample + 1
end

* SUMMARY
echo "samples = $&count"
echo "dac_dnl_max_lsb_all = $&worst_all"
let p = sqrt(mean(carry * carry))
echo "dac_dnl_rms_carry_31_32_lsb = $&p"
let p = mean(carry)
echo "dac_dnl_mean_carry_31_32_lsb = $&p"
let p = sqrt(mean((carry - mean(carry)) * (carry - mean(carry))))
echo "dac_dnl_sigma_carry_31_32_lsb = $&p"
let p = mean(half)
echo "dac_half_weight_mean_lsb = $&p"
let p = sqrt(mean((half - mean(half)) * (half - mean(half))))
echo "dac_half_weight_sigma_lsb = $&p"
let p = mean(half_carry)
echo "dac_half_dnl_mean_31h_32 = $&p"
let p = sqrt(mean((half_carry - mean(half_carry)) * (half_carry - mean(half_carry))))
echo "dac_half_dnl_sigma_31h_32 = $&p"
let p = mean(supply) / count * 1e6
echo "dac_vdda_per_sample_ua = $&p"
.endc
.end
