* quads of the drawn core as Magic extracts them, other devices left out
.subckt core vdda vss vcm xgp xgm yp ym zgp zgm outp outm fbp fbm ib_ota ib_cmfb en
+ trimp trimm vmid
X23 vss vss vss vss sg13_hv_nmos ad=3.468p pd=21.08u as=0 ps=0 w=10.2u l=10u M=5.56863
X32 fbm zgp a_544_11297# vss sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=10u
X39 a_896_11297# zgm fbm vss sg13_hv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=10u
X40 ym xgp a_896_11297# vss sg13_hv_nmos ad=1.938p pd=10.58u as=3.468p ps=21.08u w=10.2u l=10u
X41 yp xgp a_544_11297# vss sg13_hv_nmos ad=1.938p pd=10.58u as=3.468p ps=21.08u w=10.2u l=10u
X42 a_544_11297# xgm ym vss sg13_hv_nmos ad=3.468p pd=21.08u as=1.938p ps=10.58u w=10.2u l=10u
X43 fbp zgp a_896_11297# vss sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=10u
X48 a_896_11297# xgm yp vss sg13_hv_nmos ad=3.468p pd=21.08u as=1.938p ps=10.58u w=10.2u l=5.1u
X49 a_544_11297# zgm fbp vss sg13_hv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=10u
X50 vss a_300_51769# a_300_64169# vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u
.ends
