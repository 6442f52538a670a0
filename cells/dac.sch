v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=d0}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=d1}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=d2}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=d3}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=d4}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=d5}
C {opin.sym} -400 0 0 0 {name=p11 lab=outp}
C {opin.sym} -400 40 0 0 {name=p12 lab=outm}
C {ipin.sym} -400 80 0 0 {name=p13 lab=vmid}
C {ipin.sym} -400 120 0 0 {name=p14 lab=dh}
T {REFERENCE} -900 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 400 0 0 {name=M1 l=5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -780 370 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -820 400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -780 430 0 1 {name=l3 lab=ns}
C {lab_pin.sym} -780 400 0 1 {name=l4 lab=vss}
T {diode for ib_dac, long L for matching} -860 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 400 0 0 {name=M2 l=5u w=4.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 370 0 1 {name=l5 lab=pd}
C {lab_pin.sym} -620 400 0 0 {name=l6 lab=ib}
C {lab_pin.sym} -580 430 0 1 {name=l7 lab=ns}
C {lab_pin.sym} -580 400 0 1 {name=l8 lab=vss}
T {1.03 x ib_dac, 12 units of 0.28 uA} -660 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 600 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 570 0 1 {name=l9 lab=ns}
C {lab_pin.sym} -720 600 0 0 {name=l10 lab=en}
C {lab_pin.sym} -680 630 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -680 600 0 1 {name=l12 lab=vss}
T {enable, common source keeps the ratio} -760 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 0 0 0 {name=M4 l=10u w=12u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -30 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} -620 0 0 0 {name=l14 lab=pd}
C {lab_pin.sym} -580 30 0 1 {name=l15 lab=pd}
C {lab_pin.sym} -580 0 0 1 {name=l16 lab=vdda}
T {12 unit fingers, pd settles in 1.2 us} -660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 0 0 0 {name=M5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -30 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} -820 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} -780 30 0 1 {name=l19 lab=pd}
C {lab_pin.sym} -780 0 0 1 {name=l20 lab=vdda}
T {holds sources off while en is low} -860 50 0 0 0.2 0.2 {}
T {BITS} -60 -560 0 0 0.2 0.2 {}
T {A step on tp or tm reaches an off switch's gate through its overlap, so every pull-up has a quarter of its switch's width or more.} -60 -520 0 0 0.2 0.2 {}
T {The kit draws a device's width and length once for all its m copies, so the units are grouped two to a device, which keeps the DNL sigma at the 31 to 32 carry within 0.06 LSB.} -60 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MU0 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} -20 -200 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 20 -170 0 1 {name=l23 lab=s0}
C {lab_pin.sym} 20 -200 0 1 {name=l24 lab=vdda}
T {unit, 1/10 um for 0.6 % sigma} -60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 0 0 0 {name=MSP0 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -30 0 1 {name=l25 lab=s0}
C {lab_pin.sym} -80 0 0 0 {name=l26 lab=d0b}
C {lab_pin.sym} -40 30 0 1 {name=l27 lab=tp}
C {lab_pin.sym} -40 0 0 1 {name=l28 lab=vdda}
T {steers to outp} -120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 200 0 0 {name=MSM0 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 170 0 1 {name=l29 lab=s0}
C {lab_pin.sym} 40 200 0 0 {name=l30 lab=d0}
C {lab_pin.sym} 80 230 0 1 {name=l31 lab=tm}
C {lab_pin.sym} 80 200 0 1 {name=l32 lab=vdda}
T {steers to outm} 0 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MP0a l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=d0}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=u0}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=vdda}
T {pull-up, 1 um, as MSP0} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MP0b l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l37 lab=u0}
C {lab_pin.sym} -20 700 0 0 {name=l38 lab=vmid}
C {lab_pin.sym} 20 730 0 1 {name=l39 lab=d0b}
C {lab_pin.sym} 20 700 0 1 {name=l40 lab=u0}
T {vmid stack for the 3.63 V terminal rating, as MP0a} -60 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MN0b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l41 lab=d0b}
C {lab_pin.sym} -20 900 0 0 {name=l42 lab=vmid}
C {lab_pin.sym} 20 930 0 1 {name=l43 lab=n0}
C {lab_pin.sym} 20 900 0 1 {name=l44 lab=vss}
T {vmid stack for the 3.63 V terminal rating, as MN0a} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MN0a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l45 lab=n0}
C {lab_pin.sym} -20 1100 0 0 {name=l46 lab=d0}
C {lab_pin.sym} 20 1130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l48 lab=vss}
T {pull-down, half of MP0a} -60 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MU1 l=10u w=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 180 -200 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 220 -170 0 1 {name=l51 lab=s1}
C {lab_pin.sym} 220 -200 0 1 {name=l52 lab=vdda}
T {2 units, one device of m=2} 140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 0 0 0 {name=MSP1 l=0.4u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -30 0 1 {name=l53 lab=s1}
C {lab_pin.sym} 120 0 0 0 {name=l54 lab=d1b}
C {lab_pin.sym} 160 30 0 1 {name=l55 lab=tp}
C {lab_pin.sym} 160 0 0 1 {name=l56 lab=vdda}
T {1 um a unit, same Vds on every unit} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=MSM1 l=0.4u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l57 lab=s1}
C {lab_pin.sym} 240 200 0 0 {name=l58 lab=d1}
C {lab_pin.sym} 280 230 0 1 {name=l59 lab=tm}
C {lab_pin.sym} 280 200 0 1 {name=l60 lab=vdda}
T {1 um a unit, same Vds on every unit} 200 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 500 0 0 {name=MP1a l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 180 500 0 0 {name=l62 lab=d1}
C {lab_pin.sym} 220 530 0 1 {name=l63 lab=u1}
C {lab_pin.sym} 220 500 0 1 {name=l64 lab=vdda}
T {pull-up, 1 um, half of MSP1} 140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 700 0 0 {name=MP1b l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l65 lab=u1}
C {lab_pin.sym} 180 700 0 0 {name=l66 lab=vmid}
C {lab_pin.sym} 220 730 0 1 {name=l67 lab=d1b}
C {lab_pin.sym} 220 700 0 1 {name=l68 lab=u1}
T {vmid stack for the 3.63 V terminal rating, as MP1a} 140 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 900 0 0 {name=MN1b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l69 lab=d1b}
C {lab_pin.sym} 180 900 0 0 {name=l70 lab=vmid}
C {lab_pin.sym} 220 930 0 1 {name=l71 lab=n1}
C {lab_pin.sym} 220 900 0 1 {name=l72 lab=vss}
T {vmid stack for the 3.63 V terminal rating, as MN1a} 140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1100 0 0 {name=MN1a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l73 lab=n1}
C {lab_pin.sym} 180 1100 0 0 {name=l74 lab=d1}
C {lab_pin.sym} 220 1130 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 220 1100 0 1 {name=l76 lab=vss}
T {pull-down, half of MP1a} 140 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MU2[1:0] l=10u w=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 380 -200 0 0 {name=l78 lab=pd}
C {lab_pin.sym} 420 -170 0 1 {name=l79 lab=s2}
C {lab_pin.sym} 420 -200 0 1 {name=l80 lab=vdda}
T {4 units, two devices of m=2} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 0 0 0 {name=MSP2 l=0.4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l81 lab=s2}
C {lab_pin.sym} 320 0 0 0 {name=l82 lab=d2b}
C {lab_pin.sym} 360 30 0 1 {name=l83 lab=tp}
C {lab_pin.sym} 360 0 0 1 {name=l84 lab=vdda}
T {1 um a unit, same Vds on every unit} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 200 0 0 {name=MSM2 l=0.4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l85 lab=s2}
C {lab_pin.sym} 440 200 0 0 {name=l86 lab=d2}
C {lab_pin.sym} 480 230 0 1 {name=l87 lab=tm}
C {lab_pin.sym} 480 200 0 1 {name=l88 lab=vdda}
T {1 um a unit, same Vds on every unit} 400 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=MP2a l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l89 lab=vdda}
C {lab_pin.sym} 380 500 0 0 {name=l90 lab=d2}
C {lab_pin.sym} 420 530 0 1 {name=l91 lab=u2}
C {lab_pin.sym} 420 500 0 1 {name=l92 lab=vdda}
T {pull-up, a quarter of MSP2} 340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 700 0 0 {name=MP2b l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l93 lab=u2}
C {lab_pin.sym} 380 700 0 0 {name=l94 lab=vmid}
C {lab_pin.sym} 420 730 0 1 {name=l95 lab=d2b}
C {lab_pin.sym} 420 700 0 1 {name=l96 lab=u2}
T {vmid stack for the 3.63 V terminal rating, as MP2a} 340 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MN2b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l97 lab=d2b}
C {lab_pin.sym} 380 900 0 0 {name=l98 lab=vmid}
C {lab_pin.sym} 420 930 0 1 {name=l99 lab=n2}
C {lab_pin.sym} 420 900 0 1 {name=l100 lab=vss}
T {vmid stack for the 3.63 V terminal rating, as MN2a} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1100 0 0 {name=MN2a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l101 lab=n2}
C {lab_pin.sym} 380 1100 0 0 {name=l102 lab=d2}
C {lab_pin.sym} 420 1130 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 420 1100 0 1 {name=l104 lab=vss}
T {pull-down, half of MP2a} 340 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MU3[3:0] l=10u w=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l105 lab=vdda}
C {lab_pin.sym} 580 -200 0 0 {name=l106 lab=pd}
C {lab_pin.sym} 620 -170 0 1 {name=l107 lab=s3}
C {lab_pin.sym} 620 -200 0 1 {name=l108 lab=vdda}
T {8 units, four devices of m=2} 540 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 0 0 0 {name=MSP3 l=0.4u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l109 lab=s3}
C {lab_pin.sym} 520 0 0 0 {name=l110 lab=d3b}
C {lab_pin.sym} 560 30 0 1 {name=l111 lab=tp}
C {lab_pin.sym} 560 0 0 1 {name=l112 lab=vdda}
T {1 um a unit, same Vds on every unit} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 200 0 0 {name=MSM3 l=0.4u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 170 0 1 {name=l113 lab=s3}
C {lab_pin.sym} 640 200 0 0 {name=l114 lab=d3}
C {lab_pin.sym} 680 230 0 1 {name=l115 lab=tm}
C {lab_pin.sym} 680 200 0 1 {name=l116 lab=vdda}
T {1 um a unit, same Vds on every unit} 600 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=MP3a l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l117 lab=vdda}
C {lab_pin.sym} 580 500 0 0 {name=l118 lab=d3}
C {lab_pin.sym} 620 530 0 1 {name=l119 lab=u3}
C {lab_pin.sym} 620 500 0 1 {name=l120 lab=vdda}
T {pull-up, a quarter of MSP3} 540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 700 0 0 {name=MP3b l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l121 lab=u3}
C {lab_pin.sym} 580 700 0 0 {name=l122 lab=vmid}
C {lab_pin.sym} 620 730 0 1 {name=l123 lab=d3b}
C {lab_pin.sym} 620 700 0 1 {name=l124 lab=u3}
T {vmid stack for the 3.63 V terminal rating, as MP3a} 540 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=MN3b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l125 lab=d3b}
C {lab_pin.sym} 580 900 0 0 {name=l126 lab=vmid}
C {lab_pin.sym} 620 930 0 1 {name=l127 lab=n3}
C {lab_pin.sym} 620 900 0 1 {name=l128 lab=vss}
T {vmid stack for the 3.63 V terminal rating, as MN3a} 540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1100 0 0 {name=MN3a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l129 lab=n3}
C {lab_pin.sym} 580 1100 0 0 {name=l130 lab=d3}
C {lab_pin.sym} 620 1130 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 620 1100 0 1 {name=l132 lab=vss}
T {pull-down, half of MP3a} 540 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MU4[7:0] l=10u w=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l133 lab=vdda}
C {lab_pin.sym} 780 -200 0 0 {name=l134 lab=pd}
C {lab_pin.sym} 820 -170 0 1 {name=l135 lab=s4}
C {lab_pin.sym} 820 -200 0 1 {name=l136 lab=vdda}
T {16 units, eight devices of m=2} 740 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 0 0 0 {name=MSP4 l=0.4u w=16u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -30 0 1 {name=l137 lab=s4}
C {lab_pin.sym} 720 0 0 0 {name=l138 lab=d4b}
C {lab_pin.sym} 760 30 0 1 {name=l139 lab=tp}
C {lab_pin.sym} 760 0 0 1 {name=l140 lab=vdda}
T {1 um a unit, same Vds on every unit} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 200 0 0 {name=MSM4 l=0.4u w=16u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 170 0 1 {name=l141 lab=s4}
C {lab_pin.sym} 840 200 0 0 {name=l142 lab=d4}
C {lab_pin.sym} 880 230 0 1 {name=l143 lab=tm}
C {lab_pin.sym} 880 200 0 1 {name=l144 lab=vdda}
T {1 um a unit, same Vds on every unit} 800 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=MP4a l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l145 lab=vdda}
C {lab_pin.sym} 780 500 0 0 {name=l146 lab=d4}
C {lab_pin.sym} 820 530 0 1 {name=l147 lab=u4}
C {lab_pin.sym} 820 500 0 1 {name=l148 lab=vdda}
T {pull-up, a quarter of MSP4} 740 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 700 0 0 {name=MP4b l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l149 lab=u4}
C {lab_pin.sym} 780 700 0 0 {name=l150 lab=vmid}
C {lab_pin.sym} 820 730 0 1 {name=l151 lab=d4b}
C {lab_pin.sym} 820 700 0 1 {name=l152 lab=u4}
T {vmid stack for the 3.63 V terminal rating, as MP4a} 740 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MN4b l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l153 lab=d4b}
C {lab_pin.sym} 780 900 0 0 {name=l154 lab=vmid}
C {lab_pin.sym} 820 930 0 1 {name=l155 lab=n4}
C {lab_pin.sym} 820 900 0 1 {name=l156 lab=vss}
T {vmid stack for the 3.63 V terminal rating, as MN4a} 740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1100 0 0 {name=MN4a l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l157 lab=n4}
C {lab_pin.sym} 780 1100 0 0 {name=l158 lab=d4}
C {lab_pin.sym} 820 1130 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 820 1100 0 1 {name=l160 lab=vss}
T {pull-down, half of MP4a} 740 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MU5[15:0] l=10u w=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l161 lab=vdda}
C {lab_pin.sym} 980 -200 0 0 {name=l162 lab=pd}
C {lab_pin.sym} 1020 -170 0 1 {name=l163 lab=s5}
C {lab_pin.sym} 1020 -200 0 1 {name=l164 lab=vdda}
T {32 units, 16 devices of m=2} 940 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 0 0 0 {name=MSP5 l=0.4u w=32u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l165 lab=s5}
C {lab_pin.sym} 920 0 0 0 {name=l166 lab=d5b}
C {lab_pin.sym} 960 30 0 1 {name=l167 lab=tp}
C {lab_pin.sym} 960 0 0 1 {name=l168 lab=vdda}
T {1 um a unit, same Vds on every unit} 880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 200 0 0 {name=MSM5 l=0.4u w=32u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 170 0 1 {name=l169 lab=s5}
C {lab_pin.sym} 1040 200 0 0 {name=l170 lab=d5}
C {lab_pin.sym} 1080 230 0 1 {name=l171 lab=tm}
C {lab_pin.sym} 1080 200 0 1 {name=l172 lab=vdda}
T {1 um a unit, same Vds on every unit} 1000 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 500 0 0 {name=MP5a l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l173 lab=vdda}
C {lab_pin.sym} 980 500 0 0 {name=l174 lab=d5}
C {lab_pin.sym} 1020 530 0 1 {name=l175 lab=u5}
C {lab_pin.sym} 1020 500 0 1 {name=l176 lab=vdda}
T {pull-up, a quarter of MSP5} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 700 0 0 {name=MP5b l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l177 lab=u5}
C {lab_pin.sym} 980 700 0 0 {name=l178 lab=vmid}
C {lab_pin.sym} 1020 730 0 1 {name=l179 lab=d5b}
C {lab_pin.sym} 1020 700 0 1 {name=l180 lab=u5}
T {vmid stack for the 3.63 V terminal rating, as MP5a} 940 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 900 0 0 {name=MN5b l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l181 lab=d5b}
C {lab_pin.sym} 980 900 0 0 {name=l182 lab=vmid}
C {lab_pin.sym} 1020 930 0 1 {name=l183 lab=n5}
C {lab_pin.sym} 1020 900 0 1 {name=l184 lab=vss}
T {vmid stack for the 3.63 V terminal rating, as MN5a} 940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1100 0 0 {name=MN5a l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l185 lab=n5}
C {lab_pin.sym} 980 1100 0 0 {name=l186 lab=d5}
C {lab_pin.sym} 1020 1130 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1020 1100 0 1 {name=l188 lab=vss}
T {pull-down, half of MP5a} 940 1150 0 0 0.2 0.2 {}
T {HALF BIT} 1140 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MUH l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l201 lab=vdda}
C {lab_pin.sym} 1180 -200 0 0 {name=l202 lab=pd}
C {lab_pin.sym} 1220 -170 0 1 {name=l203 lab=sh}
C {lab_pin.sym} 1220 -200 0 1 {name=l204 lab=vdda}
T {half unit, 0.5/10 um, as much gate per um of drain as a unit} 1140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 0 {name=MSPH l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l205 lab=sh}
C {lab_pin.sym} 1120 0 0 0 {name=l206 lab=dhb}
C {lab_pin.sym} 1160 30 0 1 {name=l207 lab=tp}
C {lab_pin.sym} 1160 0 0 1 {name=l208 lab=vdda}
T {0.5 um for half a unit, same Vds} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 200 0 0 {name=MSMH l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l209 lab=sh}
C {lab_pin.sym} 1240 200 0 0 {name=l210 lab=dh}
C {lab_pin.sym} 1280 230 0 1 {name=l211 lab=tm}
C {lab_pin.sym} 1280 200 0 1 {name=l212 lab=vdda}
T {0.5 um for half a unit, same Vds} 1200 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MPHa l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l213 lab=vdda}
C {lab_pin.sym} 1180 500 0 0 {name=l214 lab=dh}
C {lab_pin.sym} 1220 530 0 1 {name=l215 lab=uh}
C {lab_pin.sym} 1220 500 0 1 {name=l216 lab=vdda}
T {pull-up, as MP0a} 1140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 700 0 0 {name=MPHb l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l217 lab=uh}
C {lab_pin.sym} 1180 700 0 0 {name=l218 lab=vmid}
C {lab_pin.sym} 1220 730 0 1 {name=l219 lab=dhb}
C {lab_pin.sym} 1220 700 0 1 {name=l220 lab=uh}
T {vmid stack for the 3.63 V terminal rating, as MPHa} 1140 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MNHb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l221 lab=dhb}
C {lab_pin.sym} 1180 900 0 0 {name=l222 lab=vmid}
C {lab_pin.sym} 1220 930 0 1 {name=l223 lab=nh}
C {lab_pin.sym} 1220 900 0 1 {name=l224 lab=vss}
T {vmid stack for the 3.63 V terminal rating, as MNHa} 1140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1100 0 0 {name=MNHa l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l225 lab=nh}
C {lab_pin.sym} 1180 1100 0 0 {name=l226 lab=dh}
C {lab_pin.sym} 1220 1130 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1220 1100 0 1 {name=l228 lab=vss}
T {pull-down, half of MPHa} 1140 1150 0 0 0.2 0.2 {}
T {DISCHARGE WHILE EN IS LOW} 1340 520 0 0 0.2 0.2 {}
T {With en low these pull tp and tm, and through the on switch of every bit each source node, down to a threshold above vss, so that pd rising at a disable cannot lift them above vdda.} 1340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 700 0 0 {name=MDP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l229 lab=tp}
C {lab_pin.sym} 1380 700 0 0 {name=l230 lab=en}
C {lab_pin.sym} 1420 730 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1420 700 0 1 {name=l232 lab=tp}
T {off with en high, body on tp} 1340 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 700 0 0 {name=MDM l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l233 lab=tm}
C {lab_pin.sym} 1580 700 0 0 {name=l234 lab=en}
C {lab_pin.sym} 1620 730 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1620 700 0 1 {name=l236 lab=tm}
T {off with en high, body on tm} 1540 750 0 0 0.2 0.2 {}
T {OUTPUT CASCODES} 1340 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MCP l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l189 lab=tp}
C {lab_pin.sym} 1380 0 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 1420 30 0 1 {name=l191 lab=outp}
C {lab_pin.sym} 1420 0 0 1 {name=l192 lab=tp}
T {gate at vss, switch drains stay near 1 V} 1340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MCM l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l193 lab=tm}
C {lab_pin.sym} 1580 0 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 1620 30 0 1 {name=l195 lab=outm}
C {lab_pin.sym} 1620 0 0 1 {name=l196 lab=tm}
T {gate at vss, switch drains stay near 1 V} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 300 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l197 lab=outp}
C {lab_pin.sym} 1400 330 0 0 {name=l198 lab=vss}
T {route to the folding node} 1340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 300 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l199 lab=outm}
C {lab_pin.sym} 1600 330 0 0 {name=l200 lab=vss}
T {route to the folding node} 1540 350 0 0 0.2 0.2 {}
