kerquad shifters, up and down
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../build/netlist/lsup.spice
.include ../../build/netlist/lsdn.spice

.param vdd=3.3
.param vddd=1.2
.temp 27

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* vmid as the bias block makes it, an rhigh divider with its decoupling
vdiv vdiv 0 {vdd}
rmid1 vdiv vmid 1Meg
rmid2 vmid 0 1Meg
xcmid vmid 0 cap_cmim w=30u l=30u m=1

* UP SHIFTER
* 100 Ohm logic source into the kit inverter that sits ahead of every up shifter
vup src 0 pulse(0 {vddd} 10n 1n 1n 99n 200n)
rup src a 100
xdrv inup a vddd 0 sg13g2_inv_1
xup vdda vddd 0 inup outup vmid lsup
* route plus the DAC's stacked complement inverter
xcup outup 0 cparasitic C=50f
xmlp1 xld.u outup vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmlp2 ldb vmid xld.u xld.u sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmln2 ldb vmid xld.n 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmln1 xld.n outup 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xcld ldb 0 cparasitic C=5f

* DOWN SHIFTER
vdn srch 0 pulse(0 {vdd} 10n 1n 1n 99n 200n)
rdn srch indn 100
xdn vdda vddd 0 indn outdn vmid lsdn
* bridge input is negligible, route only
xcdn outdn 0 cparasitic C=20f

.option method=gear reltol=1e-4
.save all

.control
tran 20p 220n
meas tran va find v(vdda) at=5n
meas tran vd find v(vddd) at=5n
let half = va/2
let halfd = vd/2
let tdu_f = -1
let tdu_r = -1
let tdd_r = -1
let tdd_f = -1
meas tran tdu_f trig v(inup) val=$&halfd fall=1 targ v(outup) val=$&half fall=1
meas tran tdu_r trig v(inup) val=$&halfd rise=1 targ v(outup) val=$&half rise=1
meas tran tdd_r trig v(indn) val=$&half rise=1 targ v(outdn) val=$&halfd rise=1
meas tran tdd_f trig v(indn) val=$&half fall=1 targ v(outdn) val=$&halfd fall=1
meas tran up_lo find v(outup) at=100n
meas tran up_hi find v(outup) at=200n
meas tran dn_hi find v(outdn) at=100n
meas tran dn_lo find v(outdn) at=200n
meas tran ia_1 avg i(vdda) from=80n to=100n
meas tran ia_0 avg i(vdda) from=180n to=200n
meas tran id_1 avg i(vddd) from=80n to=100n
meas tran id_0 avg i(vddd) from=180n to=200n
let gs = 0*time
let ds = 0*time
let gd = 0*time
let w = abs(v(xup.u2)-v(vdda))
let gs = (w gt gs)*w + (w le gs)*gs
let w = abs(v(xup.u1)-v(vdda))
let ds = (w gt ds)*w + (w le ds)*ds
let w = abs(v(xup.u2)-v(xup.u1))
let gd = (w gt gd)*w + (w le gd)*gd
let w = abs(v(xup.n1)-v(xup.u1))
let gs = (w gt gs)*w + (w le gs)*gs
let w = abs(v(outup)-v(xup.u1))
let ds = (w gt ds)*w + (w le ds)*ds
let w = abs(v(xup.n1)-v(outup))
let gd = (w gt gd)*w + (w le gd)*gd
let w = abs(v(vmid)-v(xup.n1))
let gs = (w gt gs)*w + (w le gs)*gs
let w = abs(v(outup)-v(xup.n1))
let ds = (w gt ds)*w + (w le ds)*ds
let w = abs(v(vmid)-v(outup))
let gd = (w gt gd)*w + (w le gd)*gd
let w = abs(v(xup.inb)-0)
let gs = (w gt gs)*w + (w le gs)*gs
let w = abs(v(xup.n1)-0)
let ds = (w gt ds)*w + (w le ds)*ds
let w = abs(v(xup.inb)-v(xup.n1))
let gd = (w gt gd)*w + (w le gd)*gd
let w = abs(v(xup.u1)-v(vdda))
let gs = (w gt gs)*w + (w le gs)*gs
let w = abs(v(xup.u2)-v(vdda))
let ds = (w gt ds)*w + (w le ds)*ds
let w = abs(v(xup.u1)-v(xup.u2))
let gd = (w gt gd)*w + (w le gd)*gd
let w = abs(v(xup.n2)-v(xup.u2))
let gs = (w gt gs)*w + (w le gs)*gs
let w = abs(v(xup.outb)-v(xup.u2))
let ds = (w gt ds)*w + (w le ds)*ds
let w = abs(v(xup.n2)-v(xup.outb))
let gd = (w gt gd)*w + (w le gd)*gd
let w = abs(v(vmid)-v(xup.n2))
let gs = (w gt gs)*w + (w le gs)*gs
let w = abs(v(xup.outb)-v(xup.n2))
let ds = (w gt ds)*w + (w le ds)*ds
let w = abs(v(vmid)-v(xup.outb))
let gd = (w gt gd)*w + (w le gd)*gd
let w = abs(v(inup)-0)
let gs = (w gt gs)*w + (w le gs)*gs
let w = abs(v(xup.n2)-0)
let ds = (w gt ds)*w + (w le ds)*ds
let w = abs(v(inup)-v(xup.n2))
let gd = (w gt gd)*w + (w le gd)*gd
let w = abs(v(indn)-v(xdn.y))
let gs = (w gt gs)*w + (w le gs)*gs
let w = abs(v(vddd)-v(xdn.y))
let ds = (w gt ds)*w + (w le ds)*ds
let w = abs(v(indn)-v(vddd))
let gd = (w gt gd)*w + (w le gd)*gd
let w = abs(v(vddd)-v(xdn.y))
let gs = (w gt gs)*w + (w le gs)*gs
let w = abs(v(indn)-v(xdn.y))
let ds = (w gt ds)*w + (w le ds)*ds
let w = abs(v(vddd)-v(indn))
let gd = (w gt gd)*w + (w le gd)*gd
meas tran gs_1 max gs from=80n to=100n
meas tran gs_0 max gs from=180n to=200n
meas tran ds_1 max ds from=80n to=100n
meas tran ds_0 max ds from=180n to=200n
meas tran gd_1 max gd from=80n to=100n
meas tran gd_0 max gd from=180n to=200n
let vgs_max = (gs_1 gt gs_0)*gs_1 + (gs_1 le gs_0)*gs_0
let vds_max = (ds_1 gt ds_0)*ds_1 + (ds_1 le ds_0)*ds_0
let vgd_max = (gd_1 gt gd_0)*gd_1 + (gd_1 le gd_0)*gd_0
let vgs_peak = vecmax(gs)
let vds_peak = vecmax(ds)
let ia_static = (abs(ia_1) gt abs(ia_0))*abs(ia_1) + (abs(ia_1) le abs(ia_0))*abs(ia_0)
let id_static = (abs(id_1) gt abs(id_0))*abs(id_1) + (abs(id_1) le abs(id_0))*abs(id_0)
let p = tdu_r*1e+09
echo "lsup_delay_rise_ns = $&p"
let p = tdu_f*1e+09
echo "lsup_delay_fall_ns = $&p"
let p = tdd_r*1e+09
echo "lsdn_delay_rise_ns = $&p"
let p = tdd_f*1e+09
echo "lsdn_delay_fall_ns = $&p"
let p = up_hi
echo "lsup_out_high_v = $&p"
let p = up_lo
echo "lsup_out_low_v = $&p"
let p = dn_hi
echo "lsdn_out_high_v = $&p"
let p = dn_lo
echo "lsdn_out_low_v = $&p"
let p = ia_static*1e+06
echo "vdda_static_ua = $&p"
let p = id_static*1e+06
echo "vddd_static_ua = $&p"
let p = vgs_max
echo "hv_vgs_max_v = $&p"
let p = vds_max
echo "hv_vds_max_v = $&p"
let p = vgd_max
echo "hv_vgd_max_v = $&p"
let p = vgs_peak
echo "hv_vgs_peak_v = $&p"
let p = vds_peak
echo "hv_vds_peak_v = $&p"
.endc
.end
