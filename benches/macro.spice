* SUPPLIES RAMPED FROM ZERO
* The run starts from a dead circuit (tran uic), since the latches and the bias start-up
* leave no single DC operating point to converge to.
vvdda vdda 0 pwl(0 0 500n {vdd})
vvddd vddd 0 pwl(0 0 500n {vddd})

* COMMON MODE AND GAIN INPUT THROUGH 1 kOhm
vcm_source cm_source 0 0.8
rcm cm_source vcm 1k
vzp zp_source 0 {0.8 + vz/2}
rzp zp_source zp 1k
vzm zm_source 0 {0.8 - vz/2}
rzm zm_source zm 1k

* X THROUGH 1 kOhm, Y THROUGH 100 Ohm
rxp xp_source xp 1k
rxm xm_source xm 1k
ryp yp_source yp 100
rym ym_source ym 100

* LOGIC THROUGH 100 Ohm WITH 1 ns EDGES
* The clock stops after clock_cycles, once calibration is done. It reaches only the SAR's bridge,
* and its edges would set the time step of the static grid.
vclk clk_source 0 pulse(0 {vddd} {t_clock} 1n 1n 49n 100n {clock_cycles})
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 200n 0 201n {vddd})
rrst rst_source rst_n 100
vbias_en bias_en_source 0 pwl(0 0 {t_bias} 0 {t_bias + 1n} {vddd})
rbias_en bias_en_source bias_en 100
ven en_source 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vddd})
ren en_source en 100

* MACRO WITH 10 pF ON EACH OUTPUT
xdut vdda vddd 0 xp xm yp ym zp zm vcm outp outm clk rst_n bias_en en ready
+ trim5 trim4 trim3 trim2 trim1 trim0 kerquad
xloadp outp 0 cap_cmim w=81.65u l=81.65u
xloadm outm 0 cap_cmim w=81.65u l=81.65u
