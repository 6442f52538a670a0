kerquad dac: core disables after enable pulses of 100 ns to 1.5 us, device stress at every native time point
.include ../spice/core.spice
.include ../spice/kerquad.spice
.param vz=0.5

* SUPPLIES RAMPED FROM ZERO
vvdda vdda 0 pwl(0 0 500n {vdd})
vvddd vddd 0 pwl(0 0 500n {vddd})

* COMMON MODE AND GAIN INPUT THROUGH 1 kOhm, X AND Y AT VCM
vcm_source cm_source 0 0.8
rcm cm_source vcm 1k
vzp zp_source 0 {0.8 + vz/2}
rzp zp_source zp 1k
vzm zm_source 0 {0.8 - vz/2}
rzm zm_source zm 1k
rxp cm_source xp 1k
rxm cm_source xm 1k
ryp cm_source yp 100
rym cm_source ym 100

* BIAS AND CORE ENABLES THROUGH THE UP SHIFTERS, 100 Ohm AND 1 ns EDGES
* bias_en rises at 600 ns, and the pulses on en start at 12 us, once the shift servo is in
* regulation at every corner. Pulse k lasts k times 100 ns and is followed by 500 ns with en low.
vbias_en bias_en_source 0 pwl(0 0 600n 0 601n {vddd})
rbias_en bias_en_source bias_en 100
xup_bias vdda vddd 0 bias_en bias_en_h vmid lsup
ven en_source 0 pwl(0 0 12.000u 0 12.001u {vddd} 12.100u {vddd} 12.101u 0
+ 12.600u 0 12.601u {vddd} 12.800u {vddd} 12.801u 0
+ 13.300u 0 13.301u {vddd} 13.600u {vddd} 13.601u 0
+ 14.100u 0 14.101u {vddd} 14.500u {vddd} 14.501u 0
+ 15.000u 0 15.001u {vddd} 15.500u {vddd} 15.501u 0
+ 16.000u 0 16.001u {vddd} 16.600u {vddd} 16.601u 0
+ 17.100u 0 17.101u {vddd} 17.800u {vddd} 17.801u 0
+ 18.300u 0 18.301u {vddd} 19.100u {vddd} 19.101u 0
+ 19.600u 0 19.601u {vddd} 20.500u {vddd} 20.501u 0
+ 21.000u 0 21.001u {vddd} 22.000u {vddd} 22.001u 0
+ 22.500u 0 22.501u {vddd} 23.600u {vddd} 23.601u 0
+ 24.100u 0 24.101u {vddd} 25.300u {vddd} 25.301u 0
+ 25.800u 0 25.801u {vddd} 27.100u {vddd} 27.101u 0
+ 27.600u 0 27.601u {vddd} 29.000u {vddd} 29.001u 0
+ 29.500u 0 29.501u {vddd} 31.000u {vddd} 31.001u 0)
ren en_source en 100
xup_core vdda vddd 0 en core_en_h vmid lsup

* OTHER CONTROLS HELD THROUGH 100 Ohm
* as in the SAR's wake-up: inputs switched to calibration, both trims at mid code, comparator idle
rcal vdda cal_h 100
rt5 vdda t5_h 100
rx5 vdda x5_h 100
rlow 0 low 100

* ANALOG LEVEL WITH ITS LOOP CLOSED, 10 pF ON EACH OUTPUT
xblocks vdda 0 vcm xp xm yp ym zp zm outp outm outp outm bias_en_h core_en_h cal_h low low
+ low low low low low t5_h decision servo_ok vmid low low low low low x5_h low low low low
+ kerquad_blocks
xloadp outp 0 cap_cmim w=81.65u l=81.65u
xloadm outm 0 cap_cmim w=81.65u l=81.65u

.control
* every node at every time point, for the device stress scan
save allv
* A 2 ns step without a largest step stopped on 'timestep too small' while the core's shifter
* switched, so the step is 1 ns and the largest step 10 ns.
tran 1n 31.5u 0 10n uic
write dac_disable.raw
.endc
.end
