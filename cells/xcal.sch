v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vbp}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 200 0 0 {name=p6 lab=pos}
C {ipin.sym} -400 240 0 0 {name=p7 lab=neg}
C {iopin.sym} -400 280 0 0 {name=p8 lab=refp}
C {iopin.sym} -400 320 0 0 {name=p9 lab=refm}
C {opin.sym} -400 360 0 0 {name=p10 lab=ib}
C {iopin.sym} -400 400 0 0 {name=p11 lab=trimp}
C {iopin.sym} -400 440 0 0 {name=p12 lab=trimm}
C {iopin.sym} -400 480 0 0 {name=p13 lab=ndp}
C {iopin.sym} -400 520 0 0 {name=p14 lab=ndm}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB l=1u w=12.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {trim DAC bias, 2 uA, a third of the follower top source} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MDP l=8u w=8.23u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=trimm}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=trimm}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {diode for the DAC's minus side, 31/32 of MDM} 280 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MOP l=8u w=0.58u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=ndp}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=trimm}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {ndp sink, 1/17.5 of the DAC, long for low gm} 600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MDM l=8u w=8.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=trimp}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=trimp}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {diode for the DAC's plus side} 920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MOM l=8u w=0.58u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l17 lab=ndm}
C {lab_pin.sym} -20 240 0 0 {name=l18 lab=trimp}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l20 lab=vss}
T {ndm sink, code 32 gives equal sinks} -40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 240 0 0 {name=MRS l=1u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 300 240 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 340 270 0 1 {name=l23 lab=sp}
C {lab_pin.sym} 340 240 0 1 {name=l24 lab=vdda}
T {reference source, about 12.5 uA, y near full scale at tt} 280 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 240 0 0 {name=MRP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l25 lab=sp}
C {lab_pin.sym} 620 240 0 0 {name=l26 lab=posb}
C {lab_pin.sym} 660 270 0 1 {name=l27 lab=refp}
C {lab_pin.sym} 660 240 0 1 {name=l28 lab=vdda}
T {source to refp for +Yref} 600 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 240 0 0 {name=MRM l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l29 lab=sp}
C {lab_pin.sym} 940 240 0 0 {name=l30 lab=negb}
C {lab_pin.sym} 980 270 0 1 {name=l31 lab=refm}
C {lab_pin.sym} 980 240 0 1 {name=l32 lab=vdda}
T {source to refm for -Yref} 920 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MRK l=1u w=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l33 lab=sn}
C {lab_pin.sym} -20 480 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 20 510 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l36 lab=vss}
T {reference sink, matches MRS} -40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 480 0 0 {name=MKP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 450 0 1 {name=l37 lab=refm}
C {lab_pin.sym} 300 480 0 0 {name=l38 lab=pos}
C {lab_pin.sym} 340 510 0 1 {name=l39 lab=sn}
C {lab_pin.sym} 340 480 0 1 {name=l40 lab=vss}
T {sink from refm for +Yref} 280 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 480 0 0 {name=MKM l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 1 {name=l41 lab=refp}
C {lab_pin.sym} 620 480 0 0 {name=l42 lab=neg}
C {lab_pin.sym} 660 510 0 1 {name=l43 lab=sn}
C {lab_pin.sym} 660 480 0 1 {name=l44 lab=vss}
T {sink from refp for -Yref} 600 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 480 0 0 {name=MTP l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l45 lab=refp}
C {lab_pin.sym} 940 480 0 0 {name=l46 lab=tie}
C {lab_pin.sym} 980 510 0 1 {name=l47 lab=vcm}
C {lab_pin.sym} 980 480 0 1 {name=l48 lab=vss}
T {ties refp to vcm outside the x phase} 920 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MTM l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l49 lab=refm}
C {lab_pin.sym} -20 720 0 0 {name=l50 lab=tie}
C {lab_pin.sym} 20 750 0 1 {name=l51 lab=vcm}
C {lab_pin.sym} 20 720 0 1 {name=l52 lab=vss}
T {matches MTP} -40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 720 0 0 {name=MI1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 690 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 300 720 0 0 {name=l54 lab=pos}
C {lab_pin.sym} 340 750 0 1 {name=l55 lab=posb}
C {lab_pin.sym} 340 720 0 1 {name=l56 lab=vdda}
T {pos inverter} 280 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 720 0 0 {name=MI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 1 {name=l57 lab=posb}
C {lab_pin.sym} 620 720 0 0 {name=l58 lab=pos}
C {lab_pin.sym} 660 750 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 660 720 0 1 {name=l60 lab=vss}
T {pos inverter} 600 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 720 0 0 {name=MI3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 940 720 0 0 {name=l62 lab=neg}
C {lab_pin.sym} 980 750 0 1 {name=l63 lab=negb}
C {lab_pin.sym} 980 720 0 1 {name=l64 lab=vdda}
T {neg inverter} 920 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MI4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l65 lab=negb}
C {lab_pin.sym} -20 960 0 0 {name=l66 lab=neg}
C {lab_pin.sym} 20 990 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l68 lab=vss}
T {neg inverter} -40 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 960 0 0 {name=MN1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 930 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 300 960 0 0 {name=l70 lab=pos}
C {lab_pin.sym} 340 990 0 1 {name=l71 lab=nr}
C {lab_pin.sym} 340 960 0 1 {name=l72 lab=vdda}
T {tie is pos nor neg} 280 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 960 0 0 {name=MN2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 930 0 1 {name=l73 lab=nr}
C {lab_pin.sym} 620 960 0 0 {name=l74 lab=neg}
C {lab_pin.sym} 660 990 0 1 {name=l75 lab=tie}
C {lab_pin.sym} 660 960 0 1 {name=l76 lab=vdda}
T {tie is pos nor neg} 600 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 960 0 0 {name=MN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l77 lab=tie}
C {lab_pin.sym} 940 960 0 0 {name=l78 lab=pos}
C {lab_pin.sym} 980 990 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 980 960 0 1 {name=l80 lab=vss}
T {tie is pos nor neg} 920 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l81 lab=tie}
C {lab_pin.sym} -20 1200 0 0 {name=l82 lab=neg}
C {lab_pin.sym} 20 1230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l84 lab=vss}
T {tie is pos nor neg} -40 1260 0 0 0.2 0.2 {}
