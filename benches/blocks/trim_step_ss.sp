kerquad trim step of the whole chain at ss, 3.0 V, -40, 27 and 85 C
.lib cornerMOShv.lib mos_ss
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.param vdd=3.0
.param vddd=1.08
.include trim_step_chain.sp
.end
