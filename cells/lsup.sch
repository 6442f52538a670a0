v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vddd}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=in}
C {opin.sym} -400 -240 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=vmid}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 400 0 0 {name=x1 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -240 400 0 0 {name=l1 lab=in}
C {lab_pin.sym} -160 400 0 0 {name=l2 lab=inb}
T {kit inverter on vddd, complement} -260 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1 l=0.8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} -20 -200 0 0 {name=l4 lab=u2}
C {lab_pin.sym} 20 -170 0 0 {name=l5 lab=u1}
C {lab_pin.sym} 20 -200 0 0 {name=l6 lab=vdda}
T {weak cross pull-up, loses to 1.08 V pull-down} -60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=u1}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=n1}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vdda}
T {gate on own low node, body effect keeps u1 up} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M5 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=out}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=vmid}
C {lab_pin.sym} 20 230 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 20 200 0 0 {name=l14 lab=vss}
T {vmid cascode, pull-down sees under vmid} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M7 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l15 lab=n1}
C {lab_pin.sym} -20 400 0 0 {name=l16 lab=g1}
C {lab_pin.sym} 20 430 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l18 lab=vss}
T {wide, only vddd of gate drive at ss} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M2 l=0.8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 380 -200 0 0 {name=l20 lab=u1}
C {lab_pin.sym} 420 -170 0 0 {name=l21 lab=u2}
C {lab_pin.sym} 420 -200 0 0 {name=l22 lab=vdda}
T {weak cross pull-up, loses to 1.08 V pull-down} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l23 lab=u2}
C {lab_pin.sym} 380 0 0 0 {name=l24 lab=n2}
C {lab_pin.sym} 420 30 0 0 {name=l25 lab=outb}
C {lab_pin.sym} 420 0 0 0 {name=l26 lab=vdda}
T {gate on own low node, body effect keeps u2 up} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M6 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l27 lab=outb}
C {lab_pin.sym} 380 200 0 0 {name=l28 lab=vmid}
C {lab_pin.sym} 420 230 0 0 {name=l29 lab=n2}
C {lab_pin.sym} 420 200 0 0 {name=l30 lab=vss}
T {vmid cascode, pull-down sees under vmid} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=M8 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l31 lab=n2}
C {lab_pin.sym} 380 400 0 0 {name=l32 lab=g2}
C {lab_pin.sym} 420 430 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l34 lab=vss}
T {wide, only vddd of gate drive at ss} 340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -200 600 0 0 {name=R1 w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 570 0 0 {name=l35 lab=inb}
C {lab_pin.sym} -200 630 0 0 {name=l36 lab=g1}
T {110 kOhm, 4 ns gate edges, so the channel empties to vss} -260 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 600 0 0 {name=R2 w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=l37 lab=in}
C {lab_pin.sym} 200 630 0 0 {name=l38 lab=g2}
T {matches R1} 140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M9 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l39 lab=n1}
C {lab_pin.sym} -20 600 0 0 {name=l40 lab=g2}
C {lab_pin.sym} 20 630 0 0 {name=l41 lab=n1}
C {lab_pin.sym} 20 600 0 0 {name=l42 lab=vss}
T {dummy, takes back the charge M7 leaves on n1} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=M10 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l43 lab=n2}
C {lab_pin.sym} 380 600 0 0 {name=l44 lab=g1}
C {lab_pin.sym} 420 630 0 0 {name=l45 lab=n2}
C {lab_pin.sym} 420 600 0 0 {name=l46 lab=vss}
T {dummy, takes back the charge M8 leaves on n2} 340 650 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS UNTIL DRAWN, ABOUT 0.1 fF PER um OF ROUTE} 740 200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l100 lab=u1}
C {lab_pin.sym} 800 330 0 0 {name=l101 lab=vss}
T {cross node, about 30 um of route with the gates it drives} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l102 lab=u2}
C {lab_pin.sym} 1000 330 0 0 {name=l103 lab=vss}
T {cross node, as u1} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l104 lab=n1}
C {lab_pin.sym} 1200 330 0 0 {name=l105 lab=vss}
T {cascode node, as u1} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 300 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l106 lab=n2}
C {lab_pin.sym} 1400 330 0 0 {name=l107 lab=vss}
T {cascode node, as u1} 1340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 300 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l108 lab=outb}
C {lab_pin.sym} 1600 330 0 0 {name=l109 lab=vss}
T {complement, as u1; out carries the route between blocks} 1540 350 0 0 0.2 0.2 {}
