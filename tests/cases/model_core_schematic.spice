* the core as xschem writes its children, quads only
.subckt quad_in gp gm yp ym a b vss
XM1 yp gp a vss sg13_hv_nmos w=10.2u l=10u ng=1 m=1
XM2 ym gm a vss sg13_hv_nmos w=10.2u l=10u ng=1 m=1
XM3 yp gm b vss sg13_hv_nmos w=5.1u l=10u ng=1 m=1
XM4 ym gp b vss sg13_hv_nmos w=10.2u l=10u ng=1 m=1
.ends
.subckt quad_out gp gm op om a b vss
XM1 op gp a vss sg13_hv_nmos w=4u l=10u ng=1 m=1
XM2 om gm a vss sg13_hv_nmos w=4u l=10u ng=1 m=1
XM3 op gm b vss sg13_hv_nmos w=4u l=10u ng=1 m=1
XM4 om gp b vss sg13_hv_nmos w=4u l=10u ng=1 m=1
.ends
.subckt core vdda vss vcm xgp xgm yp ym zgp zgm outp outm fbp fbm ib_ota ib_cmfb en trimp trimm vmid
xqi xgp xgm yp ym a b vss quad_in
xqo zgp zgm fbm fbp a b vss quad_out
.ends core
