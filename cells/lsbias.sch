v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vcm}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ib_servo}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ib_ptat}
C {ipin.sym} -400 240 0 0 {name=p7 lab=iok}
C {opin.sym} -400 280 0 0 {name=p8 lab=vbpx}
C {opin.sym} -400 320 0 0 {name=p9 lab=vbnx}
C {opin.sym} -400 360 0 0 {name=p10 lab=vbpz}
C {opin.sym} -400 400 0 0 {name=p11 lab=vbnz}
C {opin.sym} -400 440 0 0 {name=p12 lab=ok}
C {ipin.sym} -400 480 0 0 {name=p13 lab=vmid}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vmid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ne1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vmid}
T {sourced from vmid, Vgs under vdda/2} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=M2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=ne1}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=enb}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vmid}
T {keeps M1 gate-drain under 3.3 V} 280 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=enr}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {en receiver, minimum size, slowed by R5} 600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=en}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=vmid}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=enh}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vdda}
T {clamps the pull-up gate at vmid + Vt} 920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=M5 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=ib_servo}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=ib_servo}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
T {client diode, 1 V at 5 uA} 1240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M6 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=ib_ptat}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=ib_ptat}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
T {client diode, 1 V at 5 uA} 1560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l25 lab=ib_servo}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l28 lab=vss}
T {off with en low} -40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 240 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l29 lab=ib_ptat}
C {lab_pin.sym} 300 240 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 340 270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 340 240 0 1 {name=l32 lab=vss}
T {off with en low} 280 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 240 0 0 {name=M9 l=4u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l33 lab=nch}
C {lab_pin.sym} 620 240 0 0 {name=l34 lab=ib_servo}
C {lab_pin.sym} 660 270 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 660 240 0 1 {name=l36 lab=vss}
T {2/5 of the flat current} 600 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 240 0 0 {name=M10 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l37 lab=vgc}
C {lab_pin.sym} 940 240 0 0 {name=l38 lab=vmid}
C {lab_pin.sym} 980 270 0 1 {name=l39 lab=nch}
C {lab_pin.sym} 980 240 0 1 {name=l40 lab=vss}
T {vmid cascode, holds the 3.63 V terminal rating} 920 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 240 0 0 {name=M11 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 210 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1260 240 0 0 {name=l42 lab=vgc}
C {lab_pin.sym} 1300 270 0 1 {name=l43 lab=vgc}
C {lab_pin.sym} 1300 240 0 1 {name=l44 lab=vdda}
T {long L mirror} 1240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 240 0 0 {name=M12 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1580 240 0 0 {name=l46 lab=vgc}
C {lab_pin.sym} 1620 270 0 1 {name=l47 lab=refx}
C {lab_pin.sym} 1620 240 0 1 {name=l48 lab=vdda}
T {x chain source} 1560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=M13 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=vgc}
C {lab_pin.sym} 20 510 0 1 {name=l51 lab=refz}
C {lab_pin.sym} 20 480 0 1 {name=l52 lab=vdda}
T {z chain source} -40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 480 0 0 {name=R1 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 450 0 0 {name=l53 lab=refx}
C {lab_pin.sym} 320 510 0 0 {name=l54 lab=refxl}
T {50 mV window tap} 280 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 480 0 0 {name=R2 w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 450 0 0 {name=l55 lab=refxl}
C {lab_pin.sym} 640 510 0 0 {name=l56 lab=gx}
T {flat I R part of the shift} 600 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 480 0 0 {name=M14 l=10u w=10.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l57 lab=gx}
C {lab_pin.sym} 940 480 0 0 {name=l58 lab=gx}
C {lab_pin.sym} 980 510 0 1 {name=l59 lab=vcmb}
C {lab_pin.sym} 980 480 0 1 {name=l60 lab=vss}
T {quad_in replica near threshold} 920 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 480 0 0 {name=R3 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 450 0 0 {name=l61 lab=refz}
C {lab_pin.sym} 1280 510 0 0 {name=l62 lab=refzl}
T {50 mV window tap} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 480 0 0 {name=R4 w=0.5e-6 l=177e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 450 0 0 {name=l63 lab=refzl}
C {lab_pin.sym} 1600 510 0 0 {name=l64 lab=gz}
T {flat I R part of the shift} 1560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=M15 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l65 lab=gz}
C {lab_pin.sym} -20 720 0 0 {name=l66 lab=gz}
C {lab_pin.sym} 20 750 0 1 {name=l67 lab=vcmb}
C {lab_pin.sym} 20 720 0 1 {name=l68 lab=vss}
T {quad_out replica near threshold} -40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 720 0 0 {name=M16 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 690 0 1 {name=l69 lab=nt1}
C {lab_pin.sym} 300 720 0 0 {name=l70 lab=ib_ptat}
C {lab_pin.sym} 340 750 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 340 720 0 1 {name=l72 lab=vss}
T {1/5 of the PTAT current} 280 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 720 0 0 {name=M17 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 1 {name=l73 lab=vgt}
C {lab_pin.sym} 620 720 0 0 {name=l74 lab=vmid}
C {lab_pin.sym} 660 750 0 1 {name=l75 lab=nt1}
C {lab_pin.sym} 660 720 0 1 {name=l76 lab=vss}
T {vmid cascode, holds the 3.63 V terminal rating} 600 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 720 0 0 {name=M18 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 940 720 0 0 {name=l78 lab=vgt}
C {lab_pin.sym} 980 750 0 1 {name=l79 lab=vgt}
C {lab_pin.sym} 980 720 0 1 {name=l80 lab=vdda}
T {tail mirror diode} 920 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 720 0 0 {name=M19 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 690 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 1260 720 0 0 {name=l82 lab=vgt}
C {lab_pin.sym} 1300 750 0 1 {name=l83 lab=tb}
C {lab_pin.sym} 1300 720 0 1 {name=l84 lab=vdda}
T {1 uA buffer tail} 1240 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 720 0 0 {name=M20 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 1 {name=l85 lab=tb}
C {lab_pin.sym} 1580 720 0 0 {name=l86 lab=vcmb}
C {lab_pin.sym} 1620 750 0 1 {name=l87 lab=ba}
C {lab_pin.sym} 1620 720 0 1 {name=l88 lab=vdda}
T {weak inversion pair} 1560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=M21 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l89 lab=tb}
C {lab_pin.sym} -20 960 0 0 {name=l90 lab=vcm}
C {lab_pin.sym} 20 990 0 1 {name=l91 lab=bb}
C {lab_pin.sym} 20 960 0 1 {name=l92 lab=vdda}
T {weak inversion pair, gate only on vcm} -40 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 960 0 0 {name=M22 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 930 0 1 {name=l93 lab=ba}
C {lab_pin.sym} 300 960 0 0 {name=l94 lab=ba}
C {lab_pin.sym} 340 990 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 340 960 0 1 {name=l96 lab=vss}
T {mirror load} 280 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 960 0 0 {name=M23 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 930 0 1 {name=l97 lab=bb}
C {lab_pin.sym} 620 960 0 0 {name=l98 lab=ba}
C {lab_pin.sym} 660 990 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 660 960 0 1 {name=l100 lab=vss}
T {mirror load} 600 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 960 0 0 {name=M24 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l101 lab=vcmb}
C {lab_pin.sym} 940 960 0 0 {name=l102 lab=bb}
C {lab_pin.sym} 980 990 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 980 960 0 1 {name=l104 lab=vss}
T {sinks 4 uA of chain current} 920 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 960 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 930 0 0 {name=l105 lab=bb}
C {lab_pin.sym} 1280 990 0 0 {name=l106 lab=vcmb}
T {Miller compensation} 1240 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 960 0 0 {name=M100 l=6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l107 lab=outrx}
C {lab_pin.sym} 1580 960 0 0 {name=l108 lab=vcm}
C {lab_pin.sym} 1620 990 0 1 {name=l109 lab=ndrx}
C {lab_pin.sym} 1620 960 0 1 {name=l110 lab=outrx}
T {ls M1 at quarter width} 1560 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M101 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l111 lab=vdda}
C {lab_pin.sym} -20 1200 0 0 {name=l112 lab=vbpx}
C {lab_pin.sym} 20 1230 0 1 {name=l113 lab=outrx}
C {lab_pin.sym} 20 1200 0 1 {name=l114 lab=vdda}
T {ls M2 at quarter width} -40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1200 0 0 {name=M102 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 1 {name=l115 lab=ndrx}
C {lab_pin.sym} 300 1200 0 0 {name=l116 lab=vbnx}
C {lab_pin.sym} 340 1230 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 340 1200 0 1 {name=l118 lab=vss}
T {ls M3 at quarter width} 280 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1200 0 0 {name=M103 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=l119 lab=outrx}
C {lab_pin.sym} 620 1200 0 0 {name=l120 lab=ndrx}
C {lab_pin.sym} 660 1230 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 660 1200 0 1 {name=l122 lab=vss}
T {ls M4 at quarter width} 600 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1200 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1170 0 0 {name=l123 lab=ndrx}
C {lab_pin.sym} 960 1230 0 0 {name=l124 lab=outrx}
T {ls compensation at quarter size} 920 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1200 0 0 {name=M104 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 1 {name=l125 lab=nax}
C {lab_pin.sym} 1260 1200 0 0 {name=l126 lab=outrx}
C {lab_pin.sym} 1300 1230 0 1 {name=l127 lab=tax}
C {lab_pin.sym} 1300 1200 0 1 {name=l128 lab=vss}
T {pair, replica side} 1240 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=M105 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l129 lab=vbpx}
C {lab_pin.sym} 1580 1200 0 0 {name=l130 lab=refx}
C {lab_pin.sym} 1620 1230 0 1 {name=l131 lab=tax}
C {lab_pin.sym} 1620 1200 0 1 {name=l132 lab=vss}
T {pair, reference side} 1560 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=M106 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l133 lab=vdda}
C {lab_pin.sym} -20 1440 0 0 {name=l134 lab=nax}
C {lab_pin.sym} 20 1470 0 1 {name=l135 lab=nax}
C {lab_pin.sym} 20 1440 0 1 {name=l136 lab=vdda}
T {mirror load} -40 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1440 0 0 {name=M107 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1410 0 1 {name=l137 lab=vdda}
C {lab_pin.sym} 300 1440 0 0 {name=l138 lab=nax}
C {lab_pin.sym} 340 1470 0 1 {name=l139 lab=vbpx}
C {lab_pin.sym} 340 1440 0 1 {name=l140 lab=vdda}
T {mirror load} 280 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1440 0 0 {name=M108 l=4u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1410 0 1 {name=l141 lab=tax}
C {lab_pin.sym} 620 1440 0 0 {name=l142 lab=ib_ptat}
C {lab_pin.sym} 660 1470 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 660 1440 0 1 {name=l144 lab=vss}
T {1 uA tail, sets the start-up slew} 600 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1440 0 0 {name=C4 model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1410 0 0 {name=l145 lab=vdda}
C {lab_pin.sym} 960 1470 0 0 {name=l146 lab=vbpx}
T {dominant pole, 6 pF against the 1 uA tail} 920 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1440 0 0 {name=M109 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1410 0 1 {name=l147 lab=vdda}
C {lab_pin.sym} 1260 1440 0 0 {name=l148 lab=enh}
C {lab_pin.sym} 1300 1470 0 1 {name=l149 lab=vbpx}
C {lab_pin.sym} 1300 1440 0 1 {name=l150 lab=vdda}
T {top sources off with en low} 1240 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1440 0 0 {name=M110 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 1 {name=l151 lab=vdda}
C {lab_pin.sym} 1580 1440 0 0 {name=l152 lab=vbpx}
C {lab_pin.sym} 1620 1470 0 1 {name=l153 lab=nvx}
C {lab_pin.sym} 1620 1440 0 1 {name=l154 lab=vdda}
T {M2 at 1/8, so M3 gets half of M2} 1560 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1680 0 0 {name=M121 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l155 lab=nvx}
C {lab_pin.sym} -20 1680 0 0 {name=l156 lab=vmid}
C {lab_pin.sym} 20 1710 0 1 {name=l157 lab=vbnx}
C {lab_pin.sym} 20 1680 0 1 {name=l158 lab=nvx}
T {vmid stack, body at source} -40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1680 0 0 {name=M111 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1650 0 1 {name=l159 lab=vbnx}
C {lab_pin.sym} 300 1680 0 0 {name=l160 lab=vbnx}
C {lab_pin.sym} 340 1710 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 340 1680 0 1 {name=l162 lab=vss}
T {M3 at 1/4} 280 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1680 0 0 {name=M112 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1650 0 1 {name=l163 lab=vbnx}
C {lab_pin.sym} 620 1680 0 0 {name=l164 lab=enb}
C {lab_pin.sym} 660 1710 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 660 1680 0 1 {name=l166 lab=vss}
T {sinks off with en low} 600 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1680 0 0 {name=M113 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1650 0 1 {name=l167 lab=cax}
C {lab_pin.sym} 940 1680 0 0 {name=l168 lab=outrx}
C {lab_pin.sym} 980 1710 0 1 {name=l169 lab=tcx}
C {lab_pin.sym} 980 1680 0 1 {name=l170 lab=vss}
T {comparator pair} 920 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1680 0 0 {name=M114 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1650 0 1 {name=l171 lab=cbx}
C {lab_pin.sym} 1260 1680 0 0 {name=l172 lab=refxl}
C {lab_pin.sym} 1300 1710 0 1 {name=l173 lab=tcx}
C {lab_pin.sym} 1300 1680 0 1 {name=l174 lab=vss}
T {comparator pair} 1240 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1680 0 0 {name=M115 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1650 0 1 {name=l175 lab=vdda}
C {lab_pin.sym} 1580 1680 0 0 {name=l176 lab=cbx}
C {lab_pin.sym} 1620 1710 0 1 {name=l177 lab=cax}
C {lab_pin.sym} 1620 1680 0 1 {name=l178 lab=vdda}
T {mirror load} 1560 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=M116 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l179 lab=vdda}
C {lab_pin.sym} -20 1920 0 0 {name=l180 lab=cbx}
C {lab_pin.sym} 20 1950 0 1 {name=l181 lab=cbx}
C {lab_pin.sym} 20 1920 0 1 {name=l182 lab=vdda}
T {mirror load} -40 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1920 0 0 {name=M117 l=4u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1890 0 1 {name=l183 lab=tcx}
C {lab_pin.sym} 300 1920 0 0 {name=l184 lab=ib_ptat}
C {lab_pin.sym} 340 1950 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 340 1920 0 1 {name=l186 lab=vss}
T {0.5 uA tail} 280 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1920 0 0 {name=M118 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1890 0 1 {name=l187 lab=vdda}
C {lab_pin.sym} 620 1920 0 0 {name=l188 lab=cax}
C {lab_pin.sym} 660 1950 0 1 {name=l189 lab=okx}
C {lab_pin.sym} 660 1920 0 1 {name=l190 lab=vdda}
T {gain stage} 600 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1920 0 0 {name=M119 l=4u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1890 0 1 {name=l191 lab=okx}
C {lab_pin.sym} 940 1920 0 0 {name=l192 lab=ib_ptat}
C {lab_pin.sym} 980 1950 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 980 1920 0 1 {name=l194 lab=vss}
T {0.5 uA load} 920 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1920 0 0 {name=M120 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1890 0 1 {name=l195 lab=okx}
C {lab_pin.sym} 1260 1920 0 0 {name=l196 lab=enb}
C {lab_pin.sym} 1300 1950 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 1300 1920 0 1 {name=l198 lab=vss}
T {forces not-ok with en low} 1240 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1920 0 0 {name=M130 l=6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1890 0 1 {name=l199 lab=outrz}
C {lab_pin.sym} 1580 1920 0 0 {name=l200 lab=vcm}
C {lab_pin.sym} 1620 1950 0 1 {name=l201 lab=ndrz}
C {lab_pin.sym} 1620 1920 0 1 {name=l202 lab=outrz}
T {ls M1 at quarter width} 1560 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2160 0 0 {name=M131 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l203 lab=vdda}
C {lab_pin.sym} -20 2160 0 0 {name=l204 lab=vbpz}
C {lab_pin.sym} 20 2190 0 1 {name=l205 lab=outrz}
C {lab_pin.sym} 20 2160 0 1 {name=l206 lab=vdda}
T {ls M2 at quarter width} -40 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2160 0 0 {name=M132 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2130 0 1 {name=l207 lab=ndrz}
C {lab_pin.sym} 300 2160 0 0 {name=l208 lab=vbnz}
C {lab_pin.sym} 340 2190 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 340 2160 0 1 {name=l210 lab=vss}
T {ls M3 at quarter width} 280 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2160 0 0 {name=M133 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2130 0 1 {name=l211 lab=outrz}
C {lab_pin.sym} 620 2160 0 0 {name=l212 lab=ndrz}
C {lab_pin.sym} 660 2190 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 660 2160 0 1 {name=l214 lab=vss}
T {ls M4 at quarter width} 600 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 2160 0 0 {name=C5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2130 0 0 {name=l215 lab=ndrz}
C {lab_pin.sym} 960 2190 0 0 {name=l216 lab=outrz}
T {ls compensation at quarter size} 920 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2160 0 0 {name=M134 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2130 0 1 {name=l217 lab=naz}
C {lab_pin.sym} 1260 2160 0 0 {name=l218 lab=outrz}
C {lab_pin.sym} 1300 2190 0 1 {name=l219 lab=taz}
C {lab_pin.sym} 1300 2160 0 1 {name=l220 lab=vss}
T {pair, replica side} 1240 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2160 0 0 {name=M135 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 1 {name=l221 lab=vbpz}
C {lab_pin.sym} 1580 2160 0 0 {name=l222 lab=refz}
C {lab_pin.sym} 1620 2190 0 1 {name=l223 lab=taz}
C {lab_pin.sym} 1620 2160 0 1 {name=l224 lab=vss}
T {pair, reference side} 1560 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=M136 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l225 lab=vdda}
C {lab_pin.sym} -20 2400 0 0 {name=l226 lab=naz}
C {lab_pin.sym} 20 2430 0 1 {name=l227 lab=naz}
C {lab_pin.sym} 20 2400 0 1 {name=l228 lab=vdda}
T {mirror load} -40 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2400 0 0 {name=M137 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2370 0 1 {name=l229 lab=vdda}
C {lab_pin.sym} 300 2400 0 0 {name=l230 lab=naz}
C {lab_pin.sym} 340 2430 0 1 {name=l231 lab=vbpz}
C {lab_pin.sym} 340 2400 0 1 {name=l232 lab=vdda}
T {mirror load} 280 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2400 0 0 {name=M138 l=4u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2370 0 1 {name=l233 lab=taz}
C {lab_pin.sym} 620 2400 0 0 {name=l234 lab=ib_ptat}
C {lab_pin.sym} 660 2430 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 660 2400 0 1 {name=l236 lab=vss}
T {1 uA tail, sets the start-up slew} 600 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 2400 0 0 {name=C6 model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2370 0 0 {name=l237 lab=vdda}
C {lab_pin.sym} 960 2430 0 0 {name=l238 lab=vbpz}
T {dominant pole, 6 pF against the 1 uA tail} 920 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 2400 0 0 {name=M139 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 1 {name=l239 lab=vdda}
C {lab_pin.sym} 1260 2400 0 0 {name=l240 lab=enh}
C {lab_pin.sym} 1300 2430 0 1 {name=l241 lab=vbpz}
C {lab_pin.sym} 1300 2400 0 1 {name=l242 lab=vdda}
T {top sources off with en low} 1240 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2400 0 0 {name=M140 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l243 lab=vdda}
C {lab_pin.sym} 1580 2400 0 0 {name=l244 lab=vbpz}
C {lab_pin.sym} 1620 2430 0 1 {name=l245 lab=nvz}
C {lab_pin.sym} 1620 2400 0 1 {name=l246 lab=vdda}
T {M2 at 1/8, so M3 gets half of M2} 1560 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2640 0 0 {name=M151 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l247 lab=nvz}
C {lab_pin.sym} -20 2640 0 0 {name=l248 lab=vmid}
C {lab_pin.sym} 20 2670 0 1 {name=l249 lab=vbnz}
C {lab_pin.sym} 20 2640 0 1 {name=l250 lab=nvz}
T {vmid stack, body at source} -40 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2640 0 0 {name=M141 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2610 0 1 {name=l251 lab=vbnz}
C {lab_pin.sym} 300 2640 0 0 {name=l252 lab=vbnz}
C {lab_pin.sym} 340 2670 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 340 2640 0 1 {name=l254 lab=vss}
T {M3 at 1/4} 280 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2640 0 0 {name=M142 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2610 0 1 {name=l255 lab=vbnz}
C {lab_pin.sym} 620 2640 0 0 {name=l256 lab=enb}
C {lab_pin.sym} 660 2670 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 660 2640 0 1 {name=l258 lab=vss}
T {sinks off with en low} 600 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2640 0 0 {name=M143 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2610 0 1 {name=l259 lab=caz}
C {lab_pin.sym} 940 2640 0 0 {name=l260 lab=outrz}
C {lab_pin.sym} 980 2670 0 1 {name=l261 lab=tcz}
C {lab_pin.sym} 980 2640 0 1 {name=l262 lab=vss}
T {comparator pair} 920 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2640 0 0 {name=M144 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2610 0 1 {name=l263 lab=cbz}
C {lab_pin.sym} 1260 2640 0 0 {name=l264 lab=refzl}
C {lab_pin.sym} 1300 2670 0 1 {name=l265 lab=tcz}
C {lab_pin.sym} 1300 2640 0 1 {name=l266 lab=vss}
T {comparator pair} 1240 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2640 0 0 {name=M145 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2610 0 1 {name=l267 lab=vdda}
C {lab_pin.sym} 1580 2640 0 0 {name=l268 lab=cbz}
C {lab_pin.sym} 1620 2670 0 1 {name=l269 lab=caz}
C {lab_pin.sym} 1620 2640 0 1 {name=l270 lab=vdda}
T {mirror load} 1560 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2880 0 0 {name=M146 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l271 lab=vdda}
C {lab_pin.sym} -20 2880 0 0 {name=l272 lab=cbz}
C {lab_pin.sym} 20 2910 0 1 {name=l273 lab=cbz}
C {lab_pin.sym} 20 2880 0 1 {name=l274 lab=vdda}
T {mirror load} -40 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2880 0 0 {name=M147 l=4u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2850 0 1 {name=l275 lab=tcz}
C {lab_pin.sym} 300 2880 0 0 {name=l276 lab=ib_ptat}
C {lab_pin.sym} 340 2910 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 340 2880 0 1 {name=l278 lab=vss}
T {0.5 uA tail} 280 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2880 0 0 {name=M148 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2850 0 1 {name=l279 lab=vdda}
C {lab_pin.sym} 620 2880 0 0 {name=l280 lab=caz}
C {lab_pin.sym} 660 2910 0 1 {name=l281 lab=okz}
C {lab_pin.sym} 660 2880 0 1 {name=l282 lab=vdda}
T {gain stage} 600 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2880 0 0 {name=M149 l=4u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2850 0 1 {name=l283 lab=okz}
C {lab_pin.sym} 940 2880 0 0 {name=l284 lab=ib_ptat}
C {lab_pin.sym} 980 2910 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 980 2880 0 1 {name=l286 lab=vss}
T {0.5 uA load} 920 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2880 0 0 {name=M150 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2850 0 1 {name=l287 lab=okz}
C {lab_pin.sym} 1260 2880 0 0 {name=l288 lab=enb}
C {lab_pin.sym} 1300 2910 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 1300 2880 0 1 {name=l290 lab=vss}
T {forces not-ok with en low} 1240 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2880 0 0 {name=M80 l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2850 0 1 {name=l291 lab=vdda}
C {lab_pin.sym} 1580 2880 0 0 {name=l292 lab=vmid}
C {lab_pin.sym} 1620 2910 0 1 {name=l293 lab=gn1}
C {lab_pin.sym} 1620 2880 0 1 {name=l294 lab=vdda}
T {weak pull-up, about 0.1 uA} 1560 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3120 0 0 {name=M81 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l295 lab=gn1}
C {lab_pin.sym} -20 3120 0 0 {name=l296 lab=vcm}
C {lab_pin.sym} 20 3150 0 1 {name=l297 lab=okn}
C {lab_pin.sym} 20 3120 0 1 {name=l298 lab=vdda}
T {gate on vcm, so gn1 swings low enough at 3.0 V and -40 C} -40 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 3120 0 0 {name=M82 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3090 0 1 {name=l299 lab=okn}
C {lab_pin.sym} 300 3120 0 0 {name=l300 lab=vmid}
C {lab_pin.sym} 340 3150 0 1 {name=l301 lab=gtop}
C {lab_pin.sym} 340 3120 0 1 {name=l302 lab=vss}
T {vmid stack, holds the 3.63 V terminal rating} 280 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 3120 0 0 {name=M83 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3090 0 1 {name=l303 lab=gtop}
C {lab_pin.sym} 620 3120 0 0 {name=l304 lab=iok}
C {lab_pin.sym} 660 3150 0 1 {name=l305 lab=g1}
C {lab_pin.sym} 660 3120 0 1 {name=l306 lab=vss}
T {and: iok} 600 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 3120 0 0 {name=M84 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3090 0 1 {name=l307 lab=g1}
C {lab_pin.sym} 940 3120 0 0 {name=l308 lab=okx}
C {lab_pin.sym} 980 3150 0 1 {name=l309 lab=g2}
C {lab_pin.sym} 980 3120 0 1 {name=l310 lab=vss}
T {and: x in regulation} 920 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 3120 0 0 {name=M85 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3090 0 1 {name=l311 lab=g2}
C {lab_pin.sym} 1260 3120 0 0 {name=l312 lab=okz}
C {lab_pin.sym} 1300 3150 0 1 {name=l313 lab=g3}
C {lab_pin.sym} 1300 3120 0 1 {name=l314 lab=vss}
T {and: z in regulation} 1240 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3120 0 0 {name=C9 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 3090 0 0 {name=l315 lab=vdda}
C {lab_pin.sym} 1600 3150 0 0 {name=l316 lab=gn1}
T {holds M86 off on fast ramps} 1560 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3360 0 0 {name=C10 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3330 0 0 {name=l317 lab=ok}
C {lab_pin.sym} 0 3390 0 0 {name=l318 lab=vss}
T {holds ok low while undriven} -40 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 3360 0 0 {name=M86 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3330 0 1 {name=l319 lab=vdda}
C {lab_pin.sym} 300 3360 0 0 {name=l320 lab=gn1}
C {lab_pin.sym} 340 3390 0 1 {name=l321 lab=go1}
C {lab_pin.sym} 340 3360 0 1 {name=l322 lab=vdda}
T {split drive, Vsg under vdda/2} 280 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 3360 0 0 {name=M87 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 3330 0 1 {name=l323 lab=go1}
C {lab_pin.sym} 620 3360 0 0 {name=l324 lab=vmid}
C {lab_pin.sym} 660 3390 0 1 {name=l325 lab=ok}
C {lab_pin.sym} 660 3360 0 1 {name=l326 lab=vdda}
T {vmid stack, holds the 3.63 V terminal rating} 600 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 3360 0 0 {name=M88 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3330 0 1 {name=l327 lab=ok}
C {lab_pin.sym} 940 3360 0 0 {name=l328 lab=vmid}
C {lab_pin.sym} 980 3390 0 1 {name=l329 lab=go2}
C {lab_pin.sym} 980 3360 0 1 {name=l330 lab=vss}
T {vmid stack, holds the 3.63 V terminal rating} 920 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 3360 0 0 {name=M89 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3330 0 1 {name=l331 lab=go2}
C {lab_pin.sym} 1260 3360 0 0 {name=l332 lab=gtop}
C {lab_pin.sym} 1300 3390 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 1300 3360 0 1 {name=l334 lab=vss}
T {wide, gate only reaches vmid - Vt} 1240 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3600 0 0 {name=C11 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 3570 0 0 {name=l900 lab=g1}
C {lab_pin.sym} 1600 3630 0 0 {name=l901 lab=vss}
T {stack node, no DC path while M84 is off} 1560 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 3600 0 0 {name=C12 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 3570 0 0 {name=l902 lab=g2}
C {lab_pin.sym} 1920 3630 0 0 {name=l903 lab=vss}
T {stack node, no DC path while M85 is off} 1880 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 3600 0 0 {name=R5 w=0.5e-6 l=68e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3570 0 0 {name=l335 lab=enb}
C {lab_pin.sym} 0 3630 0 0 {name=l336 lab=enr}
T {slow enb fall, so the off switches release gently} -40 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3840 0 0 {name=C13 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3810 0 0 {name=l904 lab=cax}
C {lab_pin.sym} 0 3870 0 0 {name=l905 lab=vss}
T {slows the in-regulation comparator of x as the servo settles} -40 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 3840 0 0 {name=C14 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 3810 0 0 {name=l906 lab=okx}
C {lab_pin.sym} 320 3870 0 0 {name=l907 lab=vss}
T {slows the x flag edge into the ok stack} 280 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 3840 0 0 {name=C15 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 3810 0 0 {name=l908 lab=caz}
C {lab_pin.sym} 640 3870 0 0 {name=l909 lab=vss}
T {slows the in-regulation comparator of z as the servo settles} 600 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 3840 0 0 {name=C16 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 3810 0 0 {name=l910 lab=okz}
C {lab_pin.sym} 960 3870 0 0 {name=l911 lab=vss}
T {slows the z flag edge into the ok stack} 920 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4080 0 0 {name=M90 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4050 0 1 {name=l912 lab=g3}
C {lab_pin.sym} -20 4080 0 0 {name=l913 lab=okd}
C {lab_pin.sym} 20 4110 0 1 {name=l914 lab=vss}
C {lab_pin.sym} 20 4080 0 1 {name=l915 lab=vss}
T {and: okd, about 2.5 us after iok at ss, -40 C} -40 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 4080 0 0 {name=M91 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 4050 0 1 {name=l916 lab=vdda}
C {lab_pin.sym} 300 4080 0 0 {name=l917 lab=vgt}
C {lab_pin.sym} 340 4110 0 1 {name=l918 lab=okd}
C {lab_pin.sym} 340 4080 0 1 {name=l919 lab=vdda}
T {a quarter of the tail mirror, so okd ramps only once ib_ptat flows} 280 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 4080 0 0 {name=M92 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 4050 0 1 {name=l920 lab=okd}
C {lab_pin.sym} 620 4080 0 0 {name=l921 lab=enb}
C {lab_pin.sym} 660 4110 0 1 {name=l922 lab=vss}
C {lab_pin.sym} 660 4080 0 1 {name=l923 lab=vss}
T {empties okd with en low} 600 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 4080 0 0 {name=C17 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 4050 0 0 {name=l924 lab=okd}
C {lab_pin.sym} 960 4110 0 0 {name=l925 lab=vss}
T {0.73 pF: 0.2 uA takes it to 0.8 V in about 3 us at ss, -40 C} 920 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 4080 0 0 {name=C18 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 4050 0 0 {name=l926 lab=g3}
C {lab_pin.sym} 1280 4110 0 0 {name=l927 lab=vss}
T {stack node, no DC path while M90 is off} 1240 4140 0 0 0.2 0.2 {}
