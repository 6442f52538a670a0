.subckt kerquad vdda vddd vss xp xm yp ym zp zm vcm outp outm clk rst_n bias_en en ready
+ trim5 trim4 trim3 trim2 trim1 trim0
xanalog vdda vss vcm xp xm yp ym zp zm outp outm outp outm bias_en_h core_en_h cal_h swap_h strobe_h
+ t0_h t1_h t2_h t3_h t4_h t5_h decision_h servo_ok vmid x0_h x1_h x2_h x3_h x4_h x5_h pos_h neg_h th_h xh_h
+ kerquad_blocks

* LEVEL SHIFTERS
xup_bias vdda vddd vss bias_en bias_en_h vmid lsup
xup_core vdda vddd vss core_en_l core_en_h vmid lsup
xup_cal vdda vddd vss cal_l cal_h vmid lsup
xup_swap vdda vddd vss swap_l swap_h vmid lsup
xup_strobe vdda vddd vss strobe_l strobe_h vmid lsup
xup_t0 vdda vddd vss trim0 t0_h vmid lsup
xup_t1 vdda vddd vss trim1 t1_h vmid lsup
xup_t2 vdda vddd vss trim2 t2_h vmid lsup
xup_t3 vdda vddd vss trim3 t3_h vmid lsup
xup_t4 vdda vddd vss trim4 t4_h vmid lsup
xup_t5 vdda vddd vss trim5 t5_h vmid lsup
xup_th vdda vddd vss trimh th_h vmid lsup
xup_x0 vdda vddd vss xtrim0 x0_h vmid lsup
xup_x1 vdda vddd vss xtrim1 x1_h vmid lsup
xup_x2 vdda vddd vss xtrim2 x2_h vmid lsup
xup_x3 vdda vddd vss xtrim3 x3_h vmid lsup
xup_x4 vdda vddd vss xtrim4 x4_h vmid lsup
xup_x5 vdda vddd vss xtrim5 x5_h vmid lsup
xup_xh vdda vddd vss xtrimh xh_h vmid lsup
xup_pos vdda vddd vss pos_l pos_h vmid lsup
xup_neg vdda vddd vss neg_l neg_h vmid lsup
xdn_decision vdda vddd vss decision_h decision_l vmid lsdn
xdn_ok vdda vddd vss servo_ok bias_ok_l vmid lsdn

* SAR, CO-SIMULATED
* Bridges switch at half the corner's vddd, so the logic levels follow the supply under test.
* One output bridge a bit keeps the names of their branches apart in a raw file.
abridge_in [clk rst_n en bias_ok_l decision_l] [d_clk d_rst_n d_en d_bias_ok d_decision] logic_in
asar [d_decision d_bias_ok d_en d_rst_n d_clk]
+ [d_xtrimh d_trimh d_neg d_pos d_xtrim5 d_xtrim4 d_xtrim3 d_xtrim2 d_xtrim1 d_xtrim0
+ d_ready d_strobe d_swap d_cal d_core_en d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] sar
abridge_ready [d_ready] [ready] logic_out
abridge_strobe [d_strobe] [strobe_l] logic_out
abridge_swap [d_swap] [swap_l] logic_out
abridge_cal [d_cal] [cal_l] logic_out
abridge_core_en [d_core_en] [core_en_l] logic_out
abridge_trim5 [d_trim5] [trim5] logic_out
abridge_trim4 [d_trim4] [trim4] logic_out
abridge_trim3 [d_trim3] [trim3] logic_out
abridge_trim2 [d_trim2] [trim2] logic_out
abridge_trim1 [d_trim1] [trim1] logic_out
abridge_trim0 [d_trim0] [trim0] logic_out
abridge_trimh [d_trimh] [trimh] logic_out
abridge_xtrim5 [d_xtrim5] [xtrim5] logic_out
abridge_xtrim4 [d_xtrim4] [xtrim4] logic_out
abridge_xtrim3 [d_xtrim3] [xtrim3] logic_out
abridge_xtrim2 [d_xtrim2] [xtrim2] logic_out
abridge_xtrim1 [d_xtrim1] [xtrim1] logic_out
abridge_xtrim0 [d_xtrim0] [xtrim0] logic_out
abridge_xtrimh [d_xtrimh] [xtrimh] logic_out
abridge_pos [d_pos] [pos_l] logic_out
abridge_neg [d_neg] [neg_l] logic_out
.model logic_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=200p t_fall=200p input_load=1f
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kerquad_sar.vvp"]
.ends kerquad

* The analog blocks alone, with the loop open at fbp/fbm and every control at vdda level.
* The macro above joins fbp/fbm to outp/outm; benches that break the loop use these levels.
.subckt kerquad_blocks vdda vss vcm xp xm yp ym zp zm outp outm fbp fbm bias_en_h core_en_h cal_h
+ swap_h strobe_h t0_h t1_h t2_h t3_h t4_h t5_h decision_h servo_ok vmid x0_h x1_h x2_h x3_h x4_h x5_h
+ pos_h neg_h th_h xh_h

* BIAS AND SHIFT SERVO
xbias vdda vss bias_en_h ib_ota ib_cmfb ib_dac ib_servo ib_ptat iok vmid bias
xservo vdda vss bias_en_h vcm ib_servo ib_ptat iok vbpx vbnx vbpz vbnz servo_ok vmid lsbias

* INPUT SWITCHES AND FOLLOWERS
xswx vdda vss xp xm xps xms vcm cal_h vmid sw
xswy vdda vss yp ym yps yms refp refm cal_h vmid swy
xlsxp vdda vss xps xgp vbpx vbnx ndxp lsx
xlsxm vdda vss xms xgm vbpx vbnx ndxm lsx
xlszp vdda vss zp zgp vbpz vbnz ls
xlszm vdda vss zm zgm vbpz vbnz ls

* X TRIM AND Y REFERENCE
xxcal vdda vss vcm vbpx vbnx pos_h neg_h refp refm ib_xtrim xtrimp xtrimm ndxp ndxm xcal
xxdac vdda vss ib_xtrim core_en_h x0_h x1_h x2_h x3_h x4_h x5_h xtrimp xtrimm vmid xh_h dac

* CORE AND CALIBRATION
xcore vdda vss vcm xgp xgm yps yms zgp zgm outp outm fbp fbm ib_ota ib_cmfb core_en_h trimp trimm vmid core
xdac vdda vss ib_dac core_en_h t0_h t1_h t2_h t3_h t4_h t5_h trimp trimm vmid th_h dac
xcmp vdda vss outp outm swap_h strobe_h decision_h vmid cmp
* ESTIMATED WIRE LOADS, ABOUT 0.1 fF PER um OF ROUTE
xw_xps xps vss cparasitic c=30f
xw_xms xms vss cparasitic c=30f
xw_yps yps vss cparasitic c=30f
xw_yms yms vss cparasitic c=30f
xw_xgp xgp vss cparasitic c=50f
xw_xgm xgm vss cparasitic c=50f
xw_zgp zgp vss cparasitic c=50f
xw_zgm zgm vss cparasitic c=50f
xw_ndxp ndxp vss cparasitic c=30f
xw_ndxm ndxm vss cparasitic c=30f
xw_refp refp vss cparasitic c=30f
xw_refm refm vss cparasitic c=30f
xw_vbpx vbpx vss cparasitic c=100f
xw_vbnx vbnx vss cparasitic c=100f
xw_vbpz vbpz vss cparasitic c=100f
xw_vbnz vbnz vss cparasitic c=100f
xw_ib_ota ib_ota vss cparasitic c=50f
xw_ib_cmfb ib_cmfb vss cparasitic c=50f
xw_ib_dac ib_dac vss cparasitic c=50f
xw_ib_servo ib_servo vss cparasitic c=50f
xw_ib_ptat ib_ptat vss cparasitic c=50f
xw_ib_xtrim ib_xtrim vss cparasitic c=50f
xw_iok iok vss cparasitic c=30f
xw_trimp trimp vss cparasitic c=50f
xw_trimm trimm vss cparasitic c=50f
xw_xtrimp xtrimp vss cparasitic c=30f
xw_xtrimm xtrimm vss cparasitic c=30f
xw_vmid vmid vss cparasitic c=100f
xw_bias_en_h bias_en_h vss cparasitic c=30f
xw_core_en_h core_en_h vss cparasitic c=50f
xw_cal_h cal_h vss cparasitic c=50f
xw_swap_h swap_h vss cparasitic c=30f
xw_strobe_h strobe_h vss cparasitic c=30f
xw_t0_h t0_h vss cparasitic c=30f
xw_t1_h t1_h vss cparasitic c=30f
xw_t2_h t2_h vss cparasitic c=30f
xw_t3_h t3_h vss cparasitic c=30f
xw_t4_h t4_h vss cparasitic c=30f
xw_t5_h t5_h vss cparasitic c=30f
xw_th_h th_h vss cparasitic c=30f
xw_x0_h x0_h vss cparasitic c=30f
xw_x1_h x1_h vss cparasitic c=30f
xw_x2_h x2_h vss cparasitic c=30f
xw_x3_h x3_h vss cparasitic c=30f
xw_x4_h x4_h vss cparasitic c=30f
xw_x5_h x5_h vss cparasitic c=30f
xw_xh_h xh_h vss cparasitic c=30f
xw_pos_h pos_h vss cparasitic c=30f
xw_neg_h neg_h vss cparasitic c=30f
xw_decision_h decision_h vss cparasitic c=30f
xw_servo_ok servo_ok vss cparasitic c=30f
xw_vcm vcm vss cparasitic c=100f
.ends kerquad_blocks

* The same blocks with the x trim held at code 32, its half bit low, and the y reference off, for
* the benches that set the offset trim themselves.
.subckt kerquad_analog vdda vss vcm xp xm yp ym zp zm outp outm fbp fbm bias_en_h core_en_h cal_h
+ swap_h strobe_h t0_h t1_h t2_h t3_h t4_h t5_h decision_h servo_ok vmid th_h
xblocks vdda vss vcm xp xm yp ym zp zm outp outm fbp fbm bias_en_h core_en_h cal_h
+ swap_h strobe_h t0_h t1_h t2_h t3_h t4_h t5_h decision_h servo_ok vmid vss vss vss vss vss vdda
+ vss vss th_h vss kerquad_blocks
.ends kerquad_analog
