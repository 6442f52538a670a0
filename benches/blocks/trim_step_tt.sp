kerquad trim step of the whole chain at tt, 3.3 V, -40, 27 and 85 C
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.param vddd=1.2
.include trim_step_chain.sp
.end
