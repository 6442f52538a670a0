v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inm}
C {opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 200 0 0 {name=p6 lab=outm}
C {iopin.sym} -400 240 0 0 {name=p7 lab=refp}
C {iopin.sym} -400 260 0 0 {name=p10 lab=refm}
C {ipin.sym} -400 280 0 0 {name=p8 lab=cal}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vmid}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=calb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {series, Ron under 100 Ohm at 3.0 V} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=M2 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=inm}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=calb}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=outm}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {series, matches M1} 280 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=M3 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=cal}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=refp}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {shunt to the reference side, loose Ron} 600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M4 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=outm}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=cal}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=refm}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {shunt to vcm, matches M3} 920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=M5 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} -20 240 0 0 {name=l18 lab=cal}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=np}
C {lab_pin.sym} 20 240 0 1 {name=l20 lab=vdda}
T {drives both series gates} -40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 240 0 0 {name=M6 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l21 lab=np}
C {lab_pin.sym} 300 240 0 0 {name=l22 lab=vmid}
C {lab_pin.sym} 340 270 0 1 {name=l23 lab=calb}
C {lab_pin.sym} 340 240 0 1 {name=l24 lab=vdda}
T {vmid stack, holds the 3.63 V terminal rating} 280 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 240 0 0 {name=M7 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l25 lab=calb}
C {lab_pin.sym} 620 240 0 0 {name=l26 lab=vmid}
C {lab_pin.sym} 660 270 0 1 {name=l27 lab=nn}
C {lab_pin.sym} 660 240 0 1 {name=l28 lab=vss}
T {vmid stack, holds the 3.63 V terminal rating} 600 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 240 0 0 {name=M8 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l29 lab=nn}
C {lab_pin.sym} 940 240 0 0 {name=l30 lab=cal}
C {lab_pin.sym} 980 270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 980 240 0 1 {name=l32 lab=vss}
T {pulls the series gates down} 920 300 0 0 0.2 0.2 {}
