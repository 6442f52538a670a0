v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=inm}
C {opin.sym} -400 -240 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -200 0 0 {name=p5 lab=outm}
C {ipin.sym} -400 -160 0 0 {name=p6 lab=cmc}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=ib}
C {ipin.sym} -400 -80 0 0 {name=p8 lab=en}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=trimp}
C {iopin.sym} -400 0 0 0 {name=p10 lab=trimm}
C {ipin.sym} -400 40 0 0 {name=p11 lab=vmid}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=p12 lab=ib}
C {lab_pin.sym} -20 -200 0 0 {name=p13 lab=ib}
C {lab_pin.sym} 20 -170 0 0 {name=p14 lab=nbs}
C {lab_pin.sym} 20 -200 0 0 {name=p15 lab=vss}
T {ib diode, 10 uA} -60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p16 lab=nbs}
C {lab_pin.sym} -20 0 0 0 {name=p17 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=p18 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=p19 lab=vss}
T {enable switch, 8 mV drop} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MB4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=p20 lab=nc1}
C {lab_pin.sym} 180 0 0 0 {name=p21 lab=ib}
C {lab_pin.sym} 220 30 0 0 {name=p22 lab=nbs}
C {lab_pin.sym} 220 0 0 0 {name=p23 lab=vss}
T {5 uA into the PMOS diode, small so its channel charge cannot lift nc1 at enable} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MB5 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=p24 lab=vbp}
C {lab_pin.sym} 180 -200 0 0 {name=p25 lab=vmid}
C {lab_pin.sym} 220 -170 0 0 {name=p26 lab=nc1}
C {lab_pin.sym} 220 -200 0 0 {name=p27 lab=vss}
T {vmid cascode for rating} 140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MP0 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=p28 lab=vdda}
C {lab_pin.sym} 180 -400 0 0 {name=p29 lab=vbp}
C {lab_pin.sym} 220 -370 0 0 {name=p30 lab=vbp}
C {lab_pin.sym} 220 -400 0 0 {name=p31 lab=vdda}
T {unit PMOS source, 5 uA} 140 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MP4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=p32 lab=vdda}
C {lab_pin.sym} 380 -400 0 0 {name=p33 lab=vbp}
C {lab_pin.sym} 420 -370 0 0 {name=p34 lab=nc2}
C {lab_pin.sym} 420 -400 0 0 {name=p35 lab=vdda}
T {unit, 5 uA for cascode bias} 340 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=p36 lab=nc2}
C {lab_pin.sym} 380 -200 0 0 {name=p37 lab=vmid}
C {lab_pin.sym} 420 -170 0 0 {name=p38 lab=vbn}
C {lab_pin.sym} 420 -200 0 0 {name=p39 lab=nc2}
T {vmid cascode for rating} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MB6 l=5u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=p40 lab=vbn}
C {lab_pin.sym} 380 0 0 0 {name=p41 lab=vbn}
C {lab_pin.sym} 420 30 0 0 {name=p42 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=p43 lab=vss}
T {folding node 0.1 V over Vdsat at 85 C} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MP1 l=4u w=272u ng=34 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=p44 lab=vdda}
C {lab_pin.sym} 580 -400 0 0 {name=p45 lab=vbp}
C {lab_pin.sym} 620 -370 0 0 {name=p46 lab=tail}
C {lab_pin.sym} 620 -400 0 0 {name=p47 lab=vdda}
T {34 units, 170 uA} 540 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MI1 l=0.5u w=800u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=p48 lab=tail}
C {lab_pin.sym} 580 -200 0 0 {name=p49 lab=inp}
C {lab_pin.sym} 620 -170 0 0 {name=p50 lab=trimm}
C {lab_pin.sym} 620 -200 0 0 {name=p51 lab=tail}
T {weak inversion for gm/I} 540 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MI2 l=0.5u w=800u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=p52 lab=tail}
C {lab_pin.sym} 780 -200 0 0 {name=p53 lab=inm}
C {lab_pin.sym} 820 -170 0 0 {name=p54 lab=trimp}
C {lab_pin.sym} 820 -200 0 0 {name=p55 lab=tail}
T {weak inversion for gm/I} 740 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MN1 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=p56 lab=trimp}
C {lab_pin.sym} 980 200 0 0 {name=p57 lab=cmc}
C {lab_pin.sym} 1020 230 0 0 {name=p58 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=p59 lab=vss}
T {sink 129 uA, 0.25 V overdrive} 940 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MN2 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=p60 lab=trimm}
C {lab_pin.sym} 1180 200 0 0 {name=p61 lab=cmc}
C {lab_pin.sym} 1220 230 0 0 {name=p62 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=p63 lab=vss}
T {sink 129 uA, 0.25 V overdrive} 1140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MN3 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=p64 lab=outp}
C {lab_pin.sym} 980 0 0 0 {name=p65 lab=vbn}
C {lab_pin.sym} 1020 30 0 0 {name=p66 lab=trimp}
C {lab_pin.sym} 1020 0 0 0 {name=p67 lab=vss}
T {0.19 V Vdsat, saturated at 0.67 V out} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN4 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=p68 lab=outm}
C {lab_pin.sym} 1180 0 0 0 {name=p69 lab=vbn}
C {lab_pin.sym} 1220 30 0 0 {name=p70 lab=trimm}
C {lab_pin.sym} 1220 0 0 0 {name=p71 lab=vss}
T {0.19 V Vdsat, saturated at 0.67 V out} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MP2 l=4u w=56u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=p72 lab=vdda}
C {lab_pin.sym} 980 -400 0 0 {name=p73 lab=vbp}
C {lab_pin.sym} 1020 -370 0 0 {name=p74 lab=pp}
C {lab_pin.sym} 1020 -400 0 0 {name=p75 lab=vdda}
T {7 units, 35 uA} 940 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MP3 l=4u w=56u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=p76 lab=vdda}
C {lab_pin.sym} 1180 -400 0 0 {name=p77 lab=vbp}
C {lab_pin.sym} 1220 -370 0 0 {name=p78 lab=pm}
C {lab_pin.sym} 1220 -400 0 0 {name=p79 lab=vdda}
T {7 units, 35 uA} 1140 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MP6 l=1u w=28u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=p80 lab=pp}
C {lab_pin.sym} 980 -200 0 0 {name=p81 lab=vmid}
C {lab_pin.sym} 1020 -170 0 0 {name=p82 lab=outp}
C {lab_pin.sym} 1020 -200 0 0 {name=p83 lab=pp}
T {vmid cascode, body at source} 940 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP7 l=1u w=28u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=p84 lab=pm}
C {lab_pin.sym} 1180 -200 0 0 {name=p85 lab=vmid}
C {lab_pin.sym} 1220 -170 0 0 {name=p86 lab=outm}
C {lab_pin.sym} 1220 -200 0 0 {name=p87 lab=pm}
T {vmid cascode, body at source} 1140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -200 0 0 {name=C1 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 0 {name=p88 lab=outp}
C {lab_pin.sym} 1400 -170 0 0 {name=p89 lab=cmc}
T {Miller, sets common-mode crossover} 1340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=C2 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 0 {name=p90 lab=outm}
C {lab_pin.sym} 1600 -170 0 0 {name=p91 lab=cmc}
T {Miller, sets common-mode crossover} 1540 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MD2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=p92 lab=vbn}
C {lab_pin.sym} 1580 0 0 0 {name=p93 lab=nbs}
C {lab_pin.sym} 1620 30 0 0 {name=p94 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=p95 lab=vss}
T {off clamp} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MD3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=p96 lab=cmc}
C {lab_pin.sym} 1780 0 0 0 {name=p97 lab=nbs}
C {lab_pin.sym} 1820 30 0 0 {name=p98 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=p99 lab=vss}
T {off clamp} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MD4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=p100 lab=outp}
C {lab_pin.sym} 1580 200 0 0 {name=p101 lab=nbs}
C {lab_pin.sym} 1620 230 0 0 {name=p102 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=p103 lab=vss}
T {weak output clamp} 1540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MD5 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=p104 lab=outm}
C {lab_pin.sym} 1780 200 0 0 {name=p105 lab=nbs}
C {lab_pin.sym} 1820 230 0 0 {name=p106 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=p107 lab=vss}
T {weak output clamp} 1740 250 0 0 0.2 0.2 {}
