kerquad trim step of the whole chain at ff, 3.6 V, -40, 27 and 85 C
.lib cornerMOShv.lib mos_ff
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.param vdd=3.6
.param vddd=1.32
.include trim_step_chain.sp
.end
