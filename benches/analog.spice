* SUPPLY
vvdda vdda 0 {vdd}

* DIFFERENTIAL SOURCES ABOUT THE COMMON MODE
vcommon common 0 pwl(0 0.8 {t_step_cm} 0.8 {t_step_cm + 1n} {0.8 + step_cm})
vxd xd xstep dc {x_dc} ac {x_ac} sin({x_dc} {x_sine} 100k)
vxstep xstep 0 pwl(0 0 {t_step_x} 0 {t_step_x + 1n} {step_x})
vyd yd 0 dc {y_dc}
vzd zd 0 pwl(0 {vz} {t_step_z} {vz} {t_step_z + 1n} {vz + step_z})
exp xp_source common xd 0 0.5
exm xm_source common xd 0 -0.5
eyp yp_source common yd 0 0.5
eym ym_source common yd 0 -0.5
ezp zp_source common zd 0 0.5
ezm zm_source common zd 0 -0.5

* SOURCE IMPEDANCES
rcm common vcm 1k
rxp xp_source xp 1k
rxm xm_source xm 1k
ryp yp_source yp 100
rym ym_source ym 100
rzp zp_source zp 1k
rzm zm_source zm 1k

* CONTROLS AT VDDA LEVEL THROUGH 100 Ohm
vbias_en bias_en_source 0 {vdd}
rbias_en bias_en_source bias_en_h 100
vcore core_source 0 {vdd}
rcore core_source core_en_h 100
vcal cal_source 0 0
rcal cal_source cal_h 100
vt0 t0_source 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vt1 t1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2_source 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 t3_source 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 t4_source 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt5 t5_source 0 {vdd * floor(code / 32)}
vth th_source 0 {vdd * 2 * (code - floor(code))}
rt0 t0_source t0_h 100
rt1 t1_source t1_h 100
rt2 t2_source t2_h 100
rt3 t3_source t3_h 100
rt4 t4_source t4_h 100
rt5 t5_source t5_h 100
rth th_source th_h 100

* ANALOG BLOCKS, COMPARATOR IDLE, 10 pF ON EACH OUTPUT
xdut vdda 0 vcm xp xm yp ym zp zm outp outm fbp fbm bias_en_h core_en_h cal_h 0 0
+ t0_h t1_h t2_h t3_h t4_h t5_h decision servo_ok vmid th_h kerquad_analog
xloadp outp 0 cap_cmim w=81.65u l=81.65u
xloadm outm 0 cap_cmim w=81.65u l=81.65u
