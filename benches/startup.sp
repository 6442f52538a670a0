kerquad bias and shift servo start-up: supply ramps and bias_en toggled at a steady supply

.subckt biasing supply en_source vcm_source
xbias supply 0 en ib_ota ib_cmfb ib_dac ib_servo ib_ptat iok vmid bias
xservo supply 0 en vcm ib_servo ib_ptat iok vbpx vbnx vbpz vbnz ok vmid lsbias
ren en_source en 100
rcm vcm_source vcm 1k
* the clients' input diodes as loads
vsense ib_ota ota_diode 0
xdiode_ota ota_diode ota_diode 0 0 sg13_hv_nmos w=8u l=4u ng=1
xdiode_cmfb ib_cmfb ib_cmfb 0 0 sg13_hv_nmos w=4u l=4u ng=1
xdiode_dac ib_dac ib_dac 0 0 sg13_hv_nmos w=4u l=4u ng=1
* the four followers that the servo biases
xlsxp supply 0 vcm xgp vbpx vbnx ls
xlsxm supply 0 vcm xgm vbpx vbnx ls
xlszp supply 0 vcm zgp vbpz vbnz ls
xlszm supply 0 vcm zgm vbpz vbnz ls
.ends biasing

* Every source starts at 0 V, so the operating point at t = 0 is the dead circuit. With the steady
* supplies and vcm on at t = 0, the operating point of four biasing copies with en low failed at
* ss, -40 C after gmin and source stepping (note "startup bench: operating point failed at ss, -40 C").
vcm_source cm 0 pwl(0 0 1u 0.8)

* 1 us AND 1 ms RAMPS FROM A DEAD START, BIAS_EN TIED TO THE SUPPLY
vfast fast 0 pwl(0 0 5u 0 6u {vdd})
vslow slow 0 pwl(0 0 5u 0 1005u {vdd})
xfast fast fast cm biasing
xslow slow slow cm biasing

* BIAS_EN TOGGLED AT 3.0 V AND 3.6 V, THE SUPPLIES UP IN 1 US AND STEADY FROM THEN
vlow low 0 pwl(0 0 1u 3.0)
vhigh high 0 pwl(0 0 1u 3.6)
venlow en_low 0 pwl(0 0 20u 0 20.001u 3.0 400u 3.0 400.001u 0 600u 0 600.001u 3.0)
venhigh en_high 0 pwl(0 0 20u 0 20.001u 3.6 400u 3.6 400.001u 0 600u 0 600.001u 3.6)
xlow low en_low cm biasing
xhigh high en_high cm biasing

.control
* First-order integration: second-order gear stopped with 'timestep too small' on the servo's
* start-up edges, whatever the largest step.
option maxord=1
tran 500n 1.3m
meas tran ok_fast find v(xfast.ok) at=300u
meas tran ok_slow find v(xslow.ok) at=1.3m
meas tran ok_low_first find v(xlow.ok) at=390u
meas tran ok_low_off find v(xlow.ok) at=590u
meas tran ok_low find v(xlow.ok) at=1.3m
meas tran ok_high_first find v(xhigh.ok) at=390u
meas tran ok_high_off find v(xhigh.ok) at=590u
meas tran ok_high find v(xhigh.ok) at=1.3m
meas tran i_fast find i(v.xfast.vsense) at=300u
meas tran i_slow find i(v.xslow.vsense) at=1.3m
meas tran i_low find i(v.xlow.vsense) at=1.3m
meas tran i_high find i(v.xhigh.vsense) at=1.3m
let vdd_now = v(fast)[length(v(fast)) - 1]
let on_fast = ok_fast gt vdd_now / 2 and i_fast gt 5u and i_fast lt 15u
let on_slow = ok_slow gt vdd_now / 2 and i_slow gt 5u and i_slow lt 15u
let on_low = ok_low_first gt 1.5 and ok_low_off lt 1.5 and ok_low gt 1.5 and i_low gt 5u and i_low lt 15u
let on_high = ok_high_first gt 1.8 and ok_high_off lt 1.8 and ok_high gt 1.8 and i_high gt 5u and i_high lt 15u
let started = on_fast and on_slow and on_low and on_high
print on_fast on_slow on_low on_high started
.endc
