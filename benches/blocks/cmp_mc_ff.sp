kerquad cmp, threshold in both orientations over mismatch samples at ff, 3.6 V, 85 C, fast passives
.lib cornerMOShv.lib mos_ff_mismatch
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include sg13g2_stdcell.spice
.include ../../build/netlist/lsup.spice
.include ../../build/netlist/lsdn.spice
.include ../../build/netlist/cmp.spice

.param vdd=3.6
.param vddd=1.32
.param vcm=0.8
.temp 85

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vdiv vdiv 0 {vdd}
rmid1 vdiv vmid 1Meg
rmid2 vmid 0 1Meg
xcmid vmid 0 cap_cmim w=30u l=30u m=1

* INPUTS
* OTA outputs, 10 pF each behind 1 kOhm, held at the trial value of each run
vdif dif 0 dc 0
bp sinp 0 v={vcm}+v(dif)/2
bm sinm 0 v={vcm}-v(dif)/2
rinp sinp inp 1k
rinm sinm inm 1k
xcinp inp 0 cap_cmim w=81.65u l=81.65u m=1
xcinm inm 0 cap_cmim w=81.65u l=81.65u m=1

* STROBE AND SWAP THROUGH UP SHIFTERS
* The kit inverter ahead of each shifter inverts, so vswap at vddd leaves the inputs straight.
vstb sstb 0 pulse({vddd} 0 50n 1n 1n 49n 100n)
rstb sstb stbr 100
xinvk stbi stbr vddd 0 sg13g2_inv_1
xupk vdda vddd 0 stbi clk vmid lsup
vswap sswap 0 dc 1.2
rswap sswap swapr 100
xinvw swapi swapr vddd 0 sg13g2_inv_1
xupw vdda vddd 0 swapi swap vmid lsup

xcmp vdda 0 inp inm swap clk q vmid cmp
xdn vdda vddd 0 q qd vmid lsdn

.option method=gear reltol=1e-4
.save v(q) v(vdda)

.control
* No .option seed in this deck: setseed before mc_source redraws every device, and gives the
* same draws as .option seed=N would. The second strobe's decision is read, so the latch has
* a real previous state. Each threshold is a bisection over +-32 mV to 31 uV.
* Thresholds are the input dif at which q turns; the exchanged one is read with the decision
* inverted, as the SAR does, so a perfect exchange gives the negative of the straight one.
let n = 0
let s_sum = 0
let s_sq = 0
let h_sum = 0
let h_sq = 0
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  setseed $seed
  mc_source
  let side = 0
  while side < 2
    let level = 1.2 - side*1.2
    alter vswap dc = $&level
    let lo = -0.032
    let hi = 0.032
    let step = 0
    while step < 11
      let mid = (lo + hi)/2
      alter vdif dc = $&mid
      tran 0.5n 200n
      meas tran qk find v(q) at=195n
      meas tran va find v(vdda) at=195n
      let up = qk gt va/2
      set up_flag = $&up
      destroy all
      let up = $up_flag
      if side eq 1
        let up = 1 - up
      end
      if up eq 1
        let hi = mid
      else
        let lo = mid
      end
      let step = step + 1
    end
    if side eq 0
      let straight = (lo + hi)/2
    else
      let exchanged = (lo + hi)/2
    end
    let side = side + 1
  end
  let half = (straight + exchanged)/2
  let n = n + 1
  let s_sum = s_sum + straight
  let s_sq = s_sq + straight*straight
  let h_sum = h_sum + half
  let h_sq = h_sq + half*half
  let a = straight*1e3
  let b = exchanged*1e3
  let c = half*1e3
  echo "ff_85_3v6_seed$seed straight_mv = $&a exchanged_mv = $&b half_sum_mv = $&c"
end

* SUMMARY
* sample sigma over the seeds
let p = sqrt((s_sq - s_sum*s_sum/n)/(n - 1))*1e3
echo "ff_85_3v6_offset_sigma_mv = $&p"
let p = sqrt((h_sq - h_sum*h_sum/n)/(n - 1))*1e3
echo "ff_85_3v6_half_sum_sigma_mv = $&p"
let p = h_sum/n*1e3
echo "ff_85_3v6_half_sum_mean_mv = $&p"
.endc
.end
