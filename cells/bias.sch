v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib_ota}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_cmfb}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib_dac}
C {opin.sym} -400 240 0 0 {name=p7 lab=ib_servo}
C {opin.sym} -400 280 0 0 {name=p8 lab=ib_ptat}
C {opin.sym} -400 320 0 0 {name=p9 lab=iok}
C {opin.sym} -400 360 0 0 {name=p10 lab=vmid}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R3 w=0.5e-6 l=62e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vmid}
T {rhigh divider, about 9 uA, settles vmid in 0.1 us} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 320 0 0 0 {name=R4 w=0.5e-6 l=62e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=vmid}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=vss}
T {matched lower half} 280 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=vmid}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=vss}
T {1 pF holds vmid against gate kicks} 600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M40 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l7 lab=vmid}
C {lab_pin.sym} 940 0 0 0 {name=l8 lab=en}
C {lab_pin.sym} 980 30 0 1 {name=l9 lab=ne1}
C {lab_pin.sym} 980 0 0 1 {name=l10 lab=vmid}
T {sourced from vmid, so Vgs stays under vdda/2} 920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M41 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l11 lab=ne1}
C {lab_pin.sym} 1260 0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1300 30 0 1 {name=l13 lab=enb}
C {lab_pin.sym} 1300 0 0 1 {name=l14 lab=vmid}
T {keeps M40 gate-drain under 3.3 V} 1240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M43 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l15 lab=enr}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=en}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l18 lab=vss}
T {en receiver, minimum size, slowed by R7} 1560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M1 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l19 lab=vgn}
C {lab_pin.sym} -20 240 0 0 {name=l20 lab=vgn}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l22 lab=vss}
T {unit, weak inversion at 5 uA} -40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 240 0 0 {name=M2 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l23 lab=n2m}
C {lab_pin.sym} 300 240 0 0 {name=l24 lab=vgn}
C {lab_pin.sym} 340 270 0 1 {name=l25 lab=nr}
C {lab_pin.sym} 340 240 0 1 {name=l26 lab=vss}
T {4 x unit, sets n UT ln4} 280 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 240 0 0 {name=R1 w=1e-6 l=34.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 210 0 0 {name=l27 lab=nr}
C {lab_pin.sym} 640 270 0 0 {name=l28 lab=vss}
T {sets 5 uA, gm = 1/R} 600 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 240 0 0 {name=M3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l29 lab=vgp}
C {lab_pin.sym} 940 240 0 0 {name=l30 lab=vmid}
C {lab_pin.sym} 980 270 0 1 {name=l31 lab=n2m}
C {lab_pin.sym} 980 240 0 1 {name=l32 lab=vss}
T {vmid cascode keeps M2 under 3.3 V} 920 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 240 0 0 {name=M4 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 210 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 1260 240 0 0 {name=l34 lab=vgp}
C {lab_pin.sym} 1300 270 0 1 {name=l35 lab=vgp}
C {lab_pin.sym} 1300 240 0 1 {name=l36 lab=vdda}
T {long L mirror, 0.25 V overdrive} 1240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 240 0 0 {name=M5 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 1580 240 0 0 {name=l38 lab=vgp}
C {lab_pin.sym} 1620 270 0 1 {name=l39 lab=n1c}
C {lab_pin.sym} 1620 240 0 1 {name=l40 lab=vdda}
T {matches M4} 1560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=M6 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l41 lab=n1c}
C {lab_pin.sym} -20 480 0 0 {name=l42 lab=vmid}
C {lab_pin.sym} 20 510 0 1 {name=l43 lab=vgn}
C {lab_pin.sym} 20 480 0 1 {name=l44 lab=n1c}
T {vmid cascode, body at source} -40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 480 0 0 {name=M7 l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 450 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 300 480 0 0 {name=l46 lab=vmid}
C {lab_pin.sym} 340 510 0 1 {name=l47 lab=nsu}
C {lab_pin.sym} 340 480 0 1 {name=l48 lab=vdda}
T {weak pull-up, about 0.1 uA} 280 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 480 0 0 {name=M8 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 1 {name=l49 lab=nsu}
C {lab_pin.sym} 620 480 0 0 {name=l50 lab=vmid}
C {lab_pin.sym} 660 510 0 1 {name=l51 lab=su}
C {lab_pin.sym} 660 480 0 1 {name=l52 lab=nsu}
T {vmid stack, body at source} 600 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 480 0 0 {name=M9 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l53 lab=su}
C {lab_pin.sym} 940 480 0 0 {name=l54 lab=vgn}
C {lab_pin.sym} 980 510 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 980 480 0 1 {name=l56 lab=vss}
T {senses the core, wide to win over M7} 920 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 480 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 450 0 1 {name=l57 lab=su}
C {lab_pin.sym} 1260 480 0 0 {name=l58 lab=enb}
C {lab_pin.sym} 1300 510 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1300 480 0 1 {name=l60 lab=vss}
T {start-up off with en low} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 480 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l61 lab=ninj}
C {lab_pin.sym} 1580 480 0 0 {name=l62 lab=su}
C {lab_pin.sym} 1620 510 0 1 {name=l63 lab=vgn}
C {lab_pin.sym} 1620 480 0 1 {name=l64 lab=vss}
T {injects until vgn rises} 1560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l65 lab=vgp}
C {lab_pin.sym} -20 720 0 0 {name=l66 lab=vmid}
C {lab_pin.sym} 20 750 0 1 {name=l67 lab=ninj}
C {lab_pin.sym} 20 720 0 1 {name=l68 lab=vss}
T {vmid stack, holds the 3.63 V terminal rating} -40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 720 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 690 0 1 {name=l69 lab=vgn}
C {lab_pin.sym} 300 720 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 340 750 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 340 720 0 1 {name=l72 lab=vss}
T {core off with en low} 280 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 720 0 0 {name=M20 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 1 {name=l73 lab=nd1}
C {lab_pin.sym} 620 720 0 0 {name=l74 lab=nx}
C {lab_pin.sym} 660 750 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 660 720 0 1 {name=l76 lab=vss}
T {Vgs reference, weak inversion} 600 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 720 0 0 {name=M21 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l77 lab=nq2}
C {lab_pin.sym} 940 720 0 0 {name=l78 lab=nd1}
C {lab_pin.sym} 980 750 0 1 {name=l79 lab=nx}
C {lab_pin.sym} 980 720 0 1 {name=l80 lab=vss}
T {follower drives R2} 920 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 720 0 0 {name=R2 w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 690 0 0 {name=l81 lab=nx}
C {lab_pin.sym} 1280 750 0 0 {name=l82 lab=vss}
T {Vgs/R2, 2.5 uA} 1240 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 720 0 0 {name=M22 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 1 {name=l83 lab=vga}
C {lab_pin.sym} 1580 720 0 0 {name=l84 lab=vmid}
C {lab_pin.sym} 1620 750 0 1 {name=l85 lab=nq2}
C {lab_pin.sym} 1620 720 0 1 {name=l86 lab=vss}
T {vmid cascode, holds the 3.63 V terminal rating} 1560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=M23 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} -20 960 0 0 {name=l88 lab=vga}
C {lab_pin.sym} 20 990 0 1 {name=l89 lab=vga}
C {lab_pin.sym} 20 960 0 1 {name=l90 lab=vdda}
T {long L mirror} -40 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 960 0 0 {name=M24 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 930 0 1 {name=l91 lab=vdda}
C {lab_pin.sym} 300 960 0 0 {name=l92 lab=vga}
C {lab_pin.sym} 340 990 0 1 {name=l93 lab=nbc}
C {lab_pin.sym} 340 960 0 1 {name=l94 lab=vdda}
T {matches M23} 280 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 960 0 0 {name=M25 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 930 0 1 {name=l95 lab=vdda}
C {lab_pin.sym} 620 960 0 0 {name=l96 lab=vgp}
C {lab_pin.sym} 660 990 0 1 {name=l97 lab=nbc}
C {lab_pin.sym} 660 960 0 1 {name=l98 lab=vdda}
T {start-up injection from the core} 600 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 960 0 0 {name=M26 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l99 lab=nbc}
C {lab_pin.sym} 940 960 0 0 {name=l100 lab=vmid}
C {lab_pin.sym} 980 990 0 1 {name=l101 lab=nd1}
C {lab_pin.sym} 980 960 0 1 {name=l102 lab=nbc}
T {vmid cascode, body at source} 920 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 960 0 0 {name=M27 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 930 0 1 {name=l103 lab=nd1}
C {lab_pin.sym} 1260 960 0 0 {name=l104 lab=enb}
C {lab_pin.sym} 1300 990 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1300 960 0 1 {name=l106 lab=vss}
T {loop off with en low} 1240 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 960 0 0 {name=M60 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l107 lab=vdda}
C {lab_pin.sym} 1580 960 0 0 {name=l108 lab=vgp}
C {lab_pin.sym} 1620 990 0 1 {name=l109 lab=no_ota}
C {lab_pin.sym} 1620 960 0 1 {name=l110 lab=vdda}
T {2 x core, 10 uA} 1560 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M62 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l111 lab=no_ota}
C {lab_pin.sym} -20 1200 0 0 {name=l112 lab=vmid}
C {lab_pin.sym} 20 1230 0 1 {name=l113 lab=ib_ota}
C {lab_pin.sym} 20 1200 0 1 {name=l114 lab=vdda}
T {vmid cascode, also the 3.63 V terminal rating} -40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1200 0 0 {name=M63 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 1 {name=l115 lab=vdda}
C {lab_pin.sym} 300 1200 0 0 {name=l116 lab=vgp}
C {lab_pin.sym} 340 1230 0 1 {name=l117 lab=no_cmfb}
C {lab_pin.sym} 340 1200 0 1 {name=l118 lab=vdda}
T {1 x core, 5 uA} 280 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1200 0 0 {name=M65 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=l119 lab=no_cmfb}
C {lab_pin.sym} 620 1200 0 0 {name=l120 lab=vmid}
C {lab_pin.sym} 660 1230 0 1 {name=l121 lab=ib_cmfb}
C {lab_pin.sym} 660 1200 0 1 {name=l122 lab=vdda}
T {vmid cascode, also the 3.63 V terminal rating} 600 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1200 0 0 {name=M66 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l123 lab=vdda}
C {lab_pin.sym} 940 1200 0 0 {name=l124 lab=vga}
C {lab_pin.sym} 980 1230 0 1 {name=l125 lab=no_dac}
C {lab_pin.sym} 980 1200 0 1 {name=l126 lab=vdda}
T {1 x Vgs/R, falls with temperature like the trim load} 920 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1200 0 0 {name=M68 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 1 {name=l127 lab=no_dac}
C {lab_pin.sym} 1260 1200 0 0 {name=l128 lab=vmid}
C {lab_pin.sym} 1300 1230 0 1 {name=l129 lab=ib_dac}
C {lab_pin.sym} 1300 1200 0 1 {name=l130 lab=vdda}
T {vmid cascode, also the 3.63 V terminal rating} 1240 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=M69 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l131 lab=vdda}
C {lab_pin.sym} 1580 1200 0 0 {name=l132 lab=vgp}
C {lab_pin.sym} 1620 1230 0 1 {name=l133 lab=no_ptat}
C {lab_pin.sym} 1620 1200 0 1 {name=l134 lab=vdda}
T {1 x core, PTAT} 1560 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=M71 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l135 lab=no_ptat}
C {lab_pin.sym} -20 1440 0 0 {name=l136 lab=vmid}
C {lab_pin.sym} 20 1470 0 1 {name=l137 lab=ib_ptat}
C {lab_pin.sym} 20 1440 0 1 {name=l138 lab=no_ptat}
T {vmid cascode, body at source} -40 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1440 0 0 {name=M72 l=4u w=6.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1410 0 1 {name=l139 lab=vdda}
C {lab_pin.sym} 300 1440 0 0 {name=l140 lab=vgp}
C {lab_pin.sym} 340 1470 0 1 {name=l141 lab=no_servo}
C {lab_pin.sym} 340 1440 0 1 {name=l142 lab=vdda}
T {PTAT share of the flat current} 280 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1440 0 0 {name=M73 l=4u w=10.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1410 0 1 {name=l143 lab=vdda}
C {lab_pin.sym} 620 1440 0 0 {name=l144 lab=vga}
C {lab_pin.sym} 660 1470 0 1 {name=l145 lab=no_servo}
C {lab_pin.sym} 660 1440 0 1 {name=l146 lab=vdda}
T {Vgs/R share of the flat current} 600 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1440 0 0 {name=M74 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1410 0 1 {name=l147 lab=no_servo}
C {lab_pin.sym} 940 1440 0 0 {name=l148 lab=vmid}
C {lab_pin.sym} 980 1470 0 1 {name=l149 lab=ib_servo}
C {lab_pin.sym} 980 1440 0 1 {name=l150 lab=no_servo}
T {vmid cascode, body at source} 920 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1440 0 0 {name=M75 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1410 0 1 {name=l151 lab=vdda}
C {lab_pin.sym} 1260 1440 0 0 {name=l152 lab=vgp}
C {lab_pin.sym} 1300 1470 0 1 {name=l153 lab=no_ok}
C {lab_pin.sym} 1300 1440 0 1 {name=l154 lab=vdda}
T {copy for the absolute iok check} 1240 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1440 0 0 {name=M76 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 1 {name=l155 lab=vdda}
C {lab_pin.sym} 1580 1440 0 0 {name=l156 lab=vga}
C {lab_pin.sym} 1620 1470 0 1 {name=l157 lab=no_ok}
C {lab_pin.sym} 1620 1440 0 1 {name=l158 lab=vdda}
T {Vgs/R share of the flat current} 1560 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1680 0 0 {name=M77 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l159 lab=no_ok}
C {lab_pin.sym} -20 1680 0 0 {name=l160 lab=vmid}
C {lab_pin.sym} 20 1710 0 1 {name=l161 lab=vok}
C {lab_pin.sym} 20 1680 0 1 {name=l162 lab=vdda}
T {vmid cascode, also the 3.63 V terminal rating} -40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 320 1680 0 0 {name=R5 w=0.5e-6 l=215e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1650 0 0 {name=l163 lab=vok}
C {lab_pin.sym} 320 1710 0 0 {name=l164 lab=vss}
T {rhigh tc tracks the NMOS Vt} 280 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1680 0 0 {name=M50 l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1650 0 1 {name=l165 lab=vdda}
C {lab_pin.sym} 620 1680 0 0 {name=l166 lab=vmid}
C {lab_pin.sym} 660 1710 0 1 {name=l167 lab=npu}
C {lab_pin.sym} 660 1680 0 1 {name=l168 lab=vdda}
T {weak pull-up, about 0.1 uA} 600 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1680 0 0 {name=M51 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1650 0 1 {name=l169 lab=npu}
C {lab_pin.sym} 940 1680 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 980 1710 0 1 {name=l171 lab=ncmp}
C {lab_pin.sym} 980 1680 0 1 {name=l172 lab=vdda}
T {gate on vss, so npu falls to one threshold and M54 is fully on at 3.0 V, -40 C} 920 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1680 0 0 {name=M52 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1650 0 1 {name=l173 lab=ncmp}
C {lab_pin.sym} 1260 1680 0 0 {name=l174 lab=vmid}
C {lab_pin.sym} 1300 1710 0 1 {name=l175 lab=ncl}
C {lab_pin.sym} 1300 1680 0 1 {name=l176 lab=vss}
T {vmid stack, holds the 3.63 V terminal rating} 1240 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1680 0 0 {name=M53 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1650 0 1 {name=l177 lab=ncl}
C {lab_pin.sym} 1580 1680 0 0 {name=l178 lab=vok}
C {lab_pin.sym} 1620 1710 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1620 1680 0 1 {name=l180 lab=vss}
T {trips on its own Vt} 1560 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1920 0 0 {name=C2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1890 0 0 {name=l181 lab=vdda}
C {lab_pin.sym} 0 1950 0 0 {name=l182 lab=npu}
T {holds M54 off on fast ramps} -40 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1920 0 0 {name=C3 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1890 0 0 {name=l183 lab=iok}
C {lab_pin.sym} 320 1950 0 0 {name=l184 lab=vss}
T {holds iok low while undriven} 280 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1920 0 0 {name=M54 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1890 0 1 {name=l185 lab=vdda}
C {lab_pin.sym} 620 1920 0 0 {name=l186 lab=npu}
C {lab_pin.sym} 660 1950 0 1 {name=l187 lab=nio}
C {lab_pin.sym} 660 1920 0 1 {name=l188 lab=vdda}
T {iok pull-up, Vsg up to vdda less one threshold} 600 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1920 0 0 {name=M55 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1890 0 1 {name=l189 lab=nio}
C {lab_pin.sym} 940 1920 0 0 {name=l190 lab=vmid}
C {lab_pin.sym} 980 1950 0 1 {name=l191 lab=iok}
C {lab_pin.sym} 980 1920 0 1 {name=l192 lab=vdda}
T {vmid stack, holds the 3.63 V terminal rating} 920 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1920 0 0 {name=M56 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1890 0 1 {name=l193 lab=iok}
C {lab_pin.sym} 1260 1920 0 0 {name=l194 lab=vmid}
C {lab_pin.sym} 1300 1950 0 1 {name=l195 lab=nin}
C {lab_pin.sym} 1300 1920 0 1 {name=l196 lab=vss}
T {vmid stack, holds the 3.63 V terminal rating} 1240 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1920 0 0 {name=M57 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1890 0 1 {name=l197 lab=nin}
C {lab_pin.sym} 1580 1920 0 0 {name=l198 lab=ncl}
C {lab_pin.sym} 1620 1950 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1620 1920 0 1 {name=l200 lab=vss}
T {wide, gate only reaches vmid - Vt} 1560 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2160 0 0 {name=C4 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2130 0 0 {name=l201 lab=vdda}
C {lab_pin.sym} 0 2190 0 0 {name=l202 lab=nsu}
T {holds nsu to vdda on a dead-start ramp} -40 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 320 2160 0 0 {name=R7 w=0.5e-6 l=68e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2130 0 0 {name=l203 lab=enb}
C {lab_pin.sym} 320 2190 0 0 {name=l204 lab=enr}
T {slow enb fall, so the off switches release gently} 280 2220 0 0 0.2 0.2 {}
