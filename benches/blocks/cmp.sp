kerquad cmp, decisions, delay, supply current and device stress
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../build/netlist/lsup.spice
.include ../../build/netlist/lsdn.spice
.include ../../build/netlist/cmp.spice

.param vdd=3.3
.param vddd=1.2
.param vcm=0.8
.temp 27

* SUPPLIES
* The comparator has its own source, so its current is read apart from the shifters.
vdda vdda 0 {vdd}
vcmp vddc 0 {vdd}
vddd vddd 0 {vddd}
vdiv vdiv 0 {vdd}
rmid1 vdiv vmid 1Meg
rmid2 vmid 0 1Meg
xcmid vmid 0 cap_cmim w=30u l=30u m=1

* INPUTS
* OTA outputs, 10 pF each behind 1 kOhm; the case changes every 400 ns:
* -1 mV straight, -1 mV exchanged, +1 mV exchanged, +1 mV straight, then +-30 mV on alternate strobes
vdif dif 0 pwl(0 -1m 800n -1m 801n 1m 1600n 1m 1601n -30m 1700n -30m 1701n 30m 1800n 30m 1801n -30m
+ 1900n -30m 1901n 30m)
bp sinp 0 v={vcm}+v(dif)/2
bm sinm 0 v={vcm}-v(dif)/2
rinp sinp inp 1k
rinm sinm inm 1k
xcinp inp 0 cap_cmim w=81.65u l=81.65u m=1
xcinm inm 0 cap_cmim w=81.65u l=81.65u m=1

* STROBE AND SWAP THROUGH UP SHIFTERS
* Each shifter is driven by the kit inverter from a 100 Ohm source, so the sources are inverted.
* Twenty 10 MHz strobes, high evaluates, then idle from 2 us.
vstb sstb 0 pulse({vddd} 0 50n 1n 1n 49n 100n 20)
rstb sstb stbr 100
xinvk stbi stbr vddd 0 sg13g2_inv_1
xupk vdda vddd 0 stbi clk vmid lsup
vswap sswap 0 pwl(0 {vddd} 400n {vddd} 401n 0 1200n 0 1201n {vddd})
rswap sswap swapr 100
xinvw swapi swapr vddd 0 sg13g2_inv_1
xupw vdda vddd 0 swapi swap vmid lsup

xcmp vddc 0 inp inm swap clk q vmid cmp
xdn vdda vddd 0 q qd vmid lsdn

.option method=gear reltol=1e-4

.control
save all
* 20 ps steps, so the stress scan below sees the fast edges at native time points
tran 20p 2200n
meas tran va find v(vdda) at=5n
let half = va/2

* DECISIONS AND DELAY
* q may already be low from the operating point, so the first case times the latch input
let td = -1
meas tran td trig v(clk) val=$&half rise=1 td=49n targ v(xcmp.a1) val=$&half fall=1 td=49n
meas tran qk find v(q) at=390n
let q_bit = qk gt half
let p = td*1e9
echo "case0_q = $&q_bit"
echo "case0_delay_ns = $&p"
let td = -1
meas tran td trig v(clk) val=$&half rise=1 td=449n targ v(q) val=$&half cross=1 td=449n
meas tran qk find v(q) at=790n
let q_bit = qk gt half
let p = td*1e9
echo "case1_q = $&q_bit"
echo "case1_delay_ns = $&p"
let td = -1
meas tran td trig v(clk) val=$&half rise=1 td=849n targ v(q) val=$&half cross=1 td=849n
meas tran qk find v(q) at=1190n
let q_bit = qk gt half
let p = td*1e9
echo "case2_q = $&q_bit"
echo "case2_delay_ns = $&p"
let td = -1
meas tran td trig v(clk) val=$&half rise=1 td=1249n targ v(q) val=$&half cross=1 td=1249n
meas tran qk find v(q) at=1590n
let q_bit = qk gt half
let p = td*1e9
echo "case3_q = $&q_bit"
echo "case3_delay_ns = $&p"
let td = -1
meas tran td trig v(clk) val=$&half rise=1 td=1649n targ v(q) val=$&half cross=1 td=1649n
let p = td*1e9
echo "30mv_delay_ns = $&p"

* LAST FOUR 30 MV DECISIONS, STRAIGHT
meas tran qk find v(q) at=1740n
let q_bit = qk gt half
echo "case4_q = $&q_bit"
meas tran qk find v(q) at=1840n
let q_bit = qk gt half
echo "case5_q = $&q_bit"
meas tran qk find v(q) at=1940n
let q_bit = qk gt half
echo "case6_q = $&q_bit"
meas tran qk find v(q) at=2040n
let q_bit = qk gt half
echo "case7_q = $&q_bit"

* KICK AT THE INPUTS AND BEHIND THE EXCHANGE
let kick = v(inp)+v(inm)-2*0.8
let kickd = v(inp)-v(inm)-v(dif)
meas tran kc_hi max kick from=420n to=800n
meas tran kc_lo min kick from=420n to=800n
meas tran kd_hi max kickd from=420n to=800n
meas tran kd_lo min kickd from=420n to=800n
let pair = v(xcmp.sp)+v(xcmp.sm)-v(inp)-v(inm)
meas tran ks_hi max pair from=450n to=500n
meas tran ks_lo min pair from=450n to=500n
let p = (kc_hi-kc_lo)*0.5e3
echo "kick_cm_pp_mv = $&p"
let p = (kd_hi-kd_lo)*1e3
echo "kick_diff_pp_mv = $&p"
let p = (ks_hi-ks_lo)*0.5e3
echo "kick_pair_gates_pp_mv = $&p"

* SUPPLY CURRENT
meas tran iidle avg i(vcmp) from=2100n to=2200n
meas tran iclk avg i(vcmp) from=1000n to=1200n
let p = -iidle*1e9
echo "idle_na = $&p"
let p = -iclk*1e6
echo "clocked_10mhz_ua = $&p"

* DEVICE STRESS
* Largest voltage between any two terminals, body included, of every device
define max2(a, b) (a + b + abs(a - b))/2
define min2(a, b) (a + b - abs(a - b))/2
let worst = 0
let hi = max2(max2(v(xcmp.uw), v(xcmp.swapf)), max2(v(vddc), v(vddc)))
let lo = min2(min2(v(xcmp.uw), v(xcmp.swapf)), min2(v(vddc), v(vddc)))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmpwa_v = $&stress"
let hi = max2(max2(v(xcmp.swapb), v(vmid)), max2(v(xcmp.uw), v(xcmp.uw)))
let lo = min2(min2(v(xcmp.swapb), v(vmid)), min2(v(xcmp.uw), v(xcmp.uw)))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmpwb_v = $&stress"
let hi = max2(max2(v(xcmp.swapb), v(vmid)), max2(v(xcmp.nw), 0))
let lo = min2(min2(v(xcmp.swapb), v(vmid)), min2(v(xcmp.nw), 0))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmnwb_v = $&stress"
let hi = max2(max2(v(xcmp.nw), v(xcmp.swapf)), max2(0, 0))
let lo = min2(min2(v(xcmp.nw), v(xcmp.swapf)), min2(0, 0))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmnwa_v = $&stress"
let hi = max2(max2(v(xcmp.uk), v(xcmp.clkf)), max2(v(vddc), v(vddc)))
let lo = min2(min2(v(xcmp.uk), v(xcmp.clkf)), min2(v(vddc), v(vddc)))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmpka_v = $&stress"
let hi = max2(max2(v(xcmp.clkb), v(vmid)), max2(v(xcmp.uk), v(xcmp.uk)))
let lo = min2(min2(v(xcmp.clkb), v(vmid)), min2(v(xcmp.uk), v(xcmp.uk)))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmpkb_v = $&stress"
let hi = max2(max2(v(xcmp.clkb), v(vmid)), max2(v(xcmp.nk), 0))
let lo = min2(min2(v(xcmp.clkb), v(vmid)), min2(v(xcmp.nk), 0))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmnkb_v = $&stress"
let hi = max2(max2(v(xcmp.nk), v(xcmp.clkf)), max2(0, 0))
let lo = min2(min2(v(xcmp.nk), v(xcmp.clkf)), min2(0, 0))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmnka_v = $&stress"
let hi = max2(max2(v(inp), v(xcmp.swapb)), max2(v(xcmp.sp), 0))
let lo = min2(min2(v(inp), v(xcmp.swapb)), min2(v(xcmp.sp), 0))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmx1_v = $&stress"
let hi = max2(max2(v(inm), v(xcmp.swapb)), max2(v(xcmp.sm), 0))
let lo = min2(min2(v(inm), v(xcmp.swapb)), min2(v(xcmp.sm), 0))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmx2_v = $&stress"
let hi = max2(max2(v(inp), v(xcmp.swapf)), max2(v(xcmp.sm), 0))
let lo = min2(min2(v(inp), v(xcmp.swapf)), min2(v(xcmp.sm), 0))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmx3_v = $&stress"
let hi = max2(max2(v(inm), v(xcmp.swapf)), max2(v(xcmp.sp), 0))
let lo = min2(min2(v(inm), v(xcmp.swapf)), min2(v(xcmp.sp), 0))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmx4_v = $&stress"
let hi = max2(max2(v(xcmp.cs), v(xcmp.clkb)), max2(v(vddc), v(vddc)))
let lo = min2(min2(v(xcmp.cs), v(xcmp.clkb)), min2(v(vddc), v(vddc)))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmt_v = $&stress"
let hi = max2(max2(v(xcmp.x1), v(xcmp.sp)), max2(v(xcmp.cs), v(xcmp.cs)))
let lo = min2(min2(v(xcmp.x1), v(xcmp.sp)), min2(v(xcmp.cs), v(xcmp.cs)))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmi1_v = $&stress"
let hi = max2(max2(v(xcmp.x2), v(xcmp.sm)), max2(v(xcmp.cs), v(xcmp.cs)))
let lo = min2(min2(v(xcmp.x2), v(xcmp.sm)), min2(v(xcmp.cs), v(xcmp.cs)))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmi2_v = $&stress"
let hi = max2(max2(v(xcmp.x1), v(xcmp.clkb)), max2(v(xcmp.x2), 0))
let lo = min2(min2(v(xcmp.x1), v(xcmp.clkb)), min2(v(xcmp.x2), 0))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmex_v = $&stress"
let hi = max2(max2(v(xcmp.o1), v(xcmp.o2)), max2(v(xcmp.x1), v(xcmp.x1)))
let lo = min2(min2(v(xcmp.o1), v(xcmp.o2)), min2(v(xcmp.x1), v(xcmp.x1)))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xml1_v = $&stress"
let hi = max2(max2(v(xcmp.o2), v(xcmp.o1)), max2(v(xcmp.x2), v(xcmp.x2)))
let lo = min2(min2(v(xcmp.o2), v(xcmp.o1)), min2(v(xcmp.x2), v(xcmp.x2)))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xml2_v = $&stress"
let hi = max2(max2(v(xcmp.o1), v(xcmp.o2)), max2(0, 0))
let lo = min2(min2(v(xcmp.o1), v(xcmp.o2)), min2(0, 0))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xml3_v = $&stress"
let hi = max2(max2(v(xcmp.o2), v(xcmp.o1)), max2(0, 0))
let lo = min2(min2(v(xcmp.o2), v(xcmp.o1)), min2(0, 0))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xml4_v = $&stress"
let hi = max2(max2(v(xcmp.o1), v(xcmp.clkb)), max2(v(xcmp.o2), 0))
let lo = min2(min2(v(xcmp.o1), v(xcmp.clkb)), min2(v(xcmp.o2), 0))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmeo_v = $&stress"
let hi = max2(max2(v(xcmp.o1), v(xcmp.clkb)), max2(0, 0))
let lo = min2(min2(v(xcmp.o1), v(xcmp.clkb)), min2(0, 0))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmr1_v = $&stress"
let hi = max2(max2(v(xcmp.o2), v(xcmp.clkb)), max2(0, 0))
let lo = min2(min2(v(xcmp.o2), v(xcmp.clkb)), min2(0, 0))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmr2_v = $&stress"
let hi = max2(max2(v(xcmp.x1), v(xcmp.clkb)), max2(0, 0))
let lo = min2(min2(v(xcmp.x1), v(xcmp.clkb)), min2(0, 0))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmr3_v = $&stress"
let hi = max2(max2(v(xcmp.x2), v(xcmp.clkb)), max2(0, 0))
let lo = min2(min2(v(xcmp.x2), v(xcmp.clkb)), min2(0, 0))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmr4_v = $&stress"
let hi = max2(max2(v(xcmp.a1), v(xcmp.o1)), max2(v(vddc), v(vddc)))
let lo = min2(min2(v(xcmp.a1), v(xcmp.o1)), min2(v(vddc), v(vddc)))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmb1_v = $&stress"
let hi = max2(max2(v(xcmp.a1), v(xcmp.o1)), max2(0, 0))
let lo = min2(min2(v(xcmp.a1), v(xcmp.o1)), min2(0, 0))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmb2_v = $&stress"
let hi = max2(max2(v(xcmp.a2), v(xcmp.o2)), max2(v(vddc), v(vddc)))
let lo = min2(min2(v(xcmp.a2), v(xcmp.o2)), min2(v(vddc), v(vddc)))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmb3_v = $&stress"
let hi = max2(max2(v(xcmp.a2), v(xcmp.o2)), max2(0, 0))
let lo = min2(min2(v(xcmp.a2), v(xcmp.o2)), min2(0, 0))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmb4_v = $&stress"
let hi = max2(max2(v(q), v(xcmp.a2)), max2(v(vddc), v(vddc)))
let lo = min2(min2(v(q), v(xcmp.a2)), min2(v(vddc), v(vddc)))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmq1_v = $&stress"
let hi = max2(max2(v(q), v(xcmp.qb)), max2(v(vddc), v(vddc)))
let lo = min2(min2(v(q), v(xcmp.qb)), min2(v(vddc), v(vddc)))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmq2_v = $&stress"
let hi = max2(max2(v(q), v(xcmp.qb)), max2(0, 0))
let lo = min2(min2(v(q), v(xcmp.qb)), min2(0, 0))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmq3_v = $&stress"
let hi = max2(max2(v(xcmp.qb), v(xcmp.a1)), max2(v(vddc), v(vddc)))
let lo = min2(min2(v(xcmp.qb), v(xcmp.a1)), min2(v(vddc), v(vddc)))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmq4_v = $&stress"
let hi = max2(max2(v(xcmp.qb), v(q)), max2(v(vddc), v(vddc)))
let lo = min2(min2(v(xcmp.qb), v(q)), min2(v(vddc), v(vddc)))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmq5_v = $&stress"
let hi = max2(max2(v(xcmp.qb), v(q)), max2(0, 0))
let lo = min2(min2(v(xcmp.qb), v(q)), min2(0, 0))
let stress = vecmax(hi - lo)
let worst = max2(worst, stress)
echo "xmq6_v = $&stress"
echo "stress_worst_v = $&worst"
.endc
.end
