v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inm}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=swap}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=clk}
C {opin.sym} -400 -160 0 0 {name=p7 lab=q}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=vmid}
C {sg13g2_pr/rppd.sym} -1000 -200 0 0 {name=RW w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1000 -230 0 0 {name=l1 lab=swap}
C {lab_pin.sym} -1000 -170 0 0 {name=l2 lab=swapf}
T {with CW, filters the shifter undershoot} -1060 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1000 0 0 0 {name=CW model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1000 -30 0 0 {name=l3 lab=swapf}
C {lab_pin.sym} -1000 30 0 0 {name=l4 lab=vss}
T {about 100 fF} -1060 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 200 0 0 {name=MPwa l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -980 170 0 0 {name=l5 lab=vdda}
C {lab_pin.sym} -1020 200 0 0 {name=l6 lab=swapf}
C {lab_pin.sym} -980 230 0 0 {name=l7 lab=uw}
C {lab_pin.sym} -980 200 0 0 {name=l8 lab=vdda}
T {stacked inverter, input} -1060 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 400 0 0 {name=MPwb l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -980 370 0 0 {name=l9 lab=uw}
C {lab_pin.sym} -1020 400 0 0 {name=l10 lab=vmid}
C {lab_pin.sym} -980 430 0 0 {name=l11 lab=swapb}
C {lab_pin.sym} -980 400 0 0 {name=l12 lab=uw}
T {vmid stack, limits Vds} -1060 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 600 0 0 {name=MNwb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -980 570 0 0 {name=l13 lab=swapb}
C {lab_pin.sym} -1020 600 0 0 {name=l14 lab=vmid}
C {lab_pin.sym} -980 630 0 0 {name=l15 lab=nw}
C {lab_pin.sym} -980 600 0 0 {name=l16 lab=vss}
T {vmid stack, limits Vds} -1060 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 800 0 0 {name=MNwa l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -980 770 0 0 {name=l17 lab=nw}
C {lab_pin.sym} -1020 800 0 0 {name=l18 lab=swapf}
C {lab_pin.sym} -980 830 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -980 800 0 0 {name=l20 lab=vss}
T {stacked inverter, input} -1060 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 -200 0 0 {name=RK w=0.5e-6 l=19.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -230 0 0 {name=l21 lab=clk}
C {lab_pin.sym} -700 -170 0 0 {name=l22 lab=clkf}
T {10 kOhm, with CK slows the reset edge} -760 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 0 0 0 {name=CK model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -700 -30 0 0 {name=l23 lab=clkf}
C {lab_pin.sym} -700 30 0 0 {name=l24 lab=vss}
T {about 150 fF} -760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 200 0 0 {name=MPka l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 170 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} -720 200 0 0 {name=l26 lab=clkf}
C {lab_pin.sym} -680 230 0 0 {name=l27 lab=uk}
C {lab_pin.sym} -680 200 0 0 {name=l28 lab=vdda}
T {weak, slow clkb rise} -760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 400 0 0 {name=MPkb l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 370 0 0 {name=l29 lab=uk}
C {lab_pin.sym} -720 400 0 0 {name=l30 lab=vmid}
C {lab_pin.sym} -680 430 0 0 {name=l31 lab=clkb}
C {lab_pin.sym} -680 400 0 0 {name=l32 lab=uk}
T {vmid stack, limits Vds} -760 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 600 0 0 {name=MNkb l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 570 0 0 {name=l33 lab=clkb}
C {lab_pin.sym} -720 600 0 0 {name=l34 lab=vmid}
C {lab_pin.sym} -680 630 0 0 {name=l35 lab=nk}
C {lab_pin.sym} -680 600 0 0 {name=l36 lab=vss}
T {vmid stack, limits Vds} -760 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 800 0 0 {name=MNka l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 770 0 0 {name=l37 lab=nk}
C {lab_pin.sym} -720 800 0 0 {name=l38 lab=clkf}
C {lab_pin.sym} -680 830 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -680 800 0 0 {name=l40 lab=vss}
T {weak, slow clkb fall} -760 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -200 0 0 {name=MX1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l41 lab=inp}
C {lab_pin.sym} -420 -200 0 0 {name=l42 lab=swapb}
C {lab_pin.sym} -380 -170 0 0 {name=l43 lab=sp}
C {lab_pin.sym} -380 -200 0 0 {name=l44 lab=vss}
T {straight, gate load only} -460 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 0 0 0 {name=MX2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l45 lab=inm}
C {lab_pin.sym} -420 0 0 0 {name=l46 lab=swapb}
C {lab_pin.sym} -380 30 0 0 {name=l47 lab=sm}
C {lab_pin.sym} -380 0 0 0 {name=l48 lab=vss}
T {straight, gate load only} -460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 200 0 0 {name=MX3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=l49 lab=inp}
C {lab_pin.sym} -420 200 0 0 {name=l50 lab=swapf}
C {lab_pin.sym} -380 230 0 0 {name=l51 lab=sm}
C {lab_pin.sym} -380 200 0 0 {name=l52 lab=vss}
T {exchanged} -460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 400 0 0 {name=MX4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 370 0 0 {name=l53 lab=inm}
C {lab_pin.sym} -420 400 0 0 {name=l54 lab=swapf}
C {lab_pin.sym} -380 430 0 0 {name=l55 lab=sp}
C {lab_pin.sym} -380 400 0 0 {name=l56 lab=vss}
T {exchanged} -460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -200 0 0 {name=MT l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} -120 -200 0 0 {name=l58 lab=clkb}
C {lab_pin.sym} -80 -170 0 0 {name=l59 lab=cs}
C {lab_pin.sym} -80 -200 0 0 {name=l60 lab=vdda}
T {weak tail, pair integrates in weak inversion} -160 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 0 0 0 {name=MI1 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l61 lab=cs}
C {lab_pin.sym} -120 0 0 0 {name=l62 lab=sp}
C {lab_pin.sym} -80 30 0 0 {name=l63 lab=x1}
C {lab_pin.sym} -80 0 0 0 {name=l64 lab=cs}
T {input pair, area for offset} -160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 200 0 0 {name=MI2 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 0 {name=l65 lab=cs}
C {lab_pin.sym} -120 200 0 0 {name=l66 lab=sm}
C {lab_pin.sym} -80 230 0 0 {name=l67 lab=x2}
C {lab_pin.sym} -80 200 0 0 {name=l68 lab=cs}
T {input pair, area for offset} -160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 400 0 0 {name=MEx l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 370 0 0 {name=l69 lab=x1}
C {lab_pin.sym} -120 400 0 0 {name=l70 lab=clkb}
C {lab_pin.sym} -80 430 0 0 {name=l71 lab=x2}
C {lab_pin.sym} -80 400 0 0 {name=l72 lab=vss}
T {equalizer, small injection} -160 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=ML1 l=0.8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l73 lab=x1}
C {lab_pin.sym} 180 -200 0 0 {name=l74 lab=o2}
C {lab_pin.sym} 220 -170 0 0 {name=l75 lab=o1}
C {lab_pin.sym} 220 -200 0 0 {name=l76 lab=x1}
T {latch PMOS, body to source} 140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=ML2 l=0.8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l77 lab=x2}
C {lab_pin.sym} 180 0 0 0 {name=l78 lab=o1}
C {lab_pin.sym} 220 30 0 0 {name=l79 lab=o2}
C {lab_pin.sym} 220 0 0 0 {name=l80 lab=x2}
T {latch PMOS, body to source} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=ML3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l81 lab=o1}
C {lab_pin.sym} 180 200 0 0 {name=l82 lab=o2}
C {lab_pin.sym} 220 230 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l84 lab=vss}
T {latch NMOS, holds the losing side} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=ML4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l85 lab=o2}
C {lab_pin.sym} 180 400 0 0 {name=l86 lab=o1}
C {lab_pin.sym} 220 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l88 lab=vss}
T {latch NMOS, holds the losing side} 140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MEo l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l89 lab=o1}
C {lab_pin.sym} 180 600 0 0 {name=l90 lab=clkb}
C {lab_pin.sym} 220 630 0 0 {name=l91 lab=o2}
C {lab_pin.sym} 220 600 0 0 {name=l92 lab=vss}
T {equalizer, small injection} 140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CO1 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l93 lab=o1}
C {lab_pin.sym} 200 830 0 0 {name=l94 lab=vss}
T {slows regeneration edges} 140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=CO2 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l95 lab=o2}
C {lab_pin.sym} 200 1030 0 0 {name=l96 lab=vss}
T {slows regeneration edges} 140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=MR1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l97 lab=o1}
C {lab_pin.sym} 480 -200 0 0 {name=l98 lab=clkb}
C {lab_pin.sym} 520 -170 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 520 -200 0 0 {name=l100 lab=vss}
T {reset, small injection} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MR2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l101 lab=o2}
C {lab_pin.sym} 480 0 0 0 {name=l102 lab=clkb}
C {lab_pin.sym} 520 30 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l104 lab=vss}
T {reset, small injection} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MR3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l105 lab=x1}
C {lab_pin.sym} 480 200 0 0 {name=l106 lab=clkb}
C {lab_pin.sym} 520 230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=l108 lab=vss}
T {reset, small injection} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=MR4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l109 lab=x2}
C {lab_pin.sym} 480 400 0 0 {name=l110 lab=clkb}
C {lab_pin.sym} 520 430 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l112 lab=vss}
T {reset, small injection} 440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MB1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l113 lab=vdda}
C {lab_pin.sym} 780 -200 0 0 {name=l114 lab=o1}
C {lab_pin.sym} 820 -170 0 0 {name=l115 lab=a1}
C {lab_pin.sym} 820 -200 0 0 {name=l116 lab=vdda}
T {trip point above the common rise} 740 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MB2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l117 lab=a1}
C {lab_pin.sym} 780 0 0 0 {name=l118 lab=o1}
C {lab_pin.sym} 820 30 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l120 lab=vss}
T {weak, trips only after regeneration} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MB3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l121 lab=vdda}
C {lab_pin.sym} 780 200 0 0 {name=l122 lab=o2}
C {lab_pin.sym} 820 230 0 0 {name=l123 lab=a2}
C {lab_pin.sym} 820 200 0 0 {name=l124 lab=vdda}
T {trip point above the common rise} 740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MB4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l125 lab=a2}
C {lab_pin.sym} 780 400 0 0 {name=l126 lab=o2}
C {lab_pin.sym} 820 430 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l128 lab=vss}
T {weak, trips only after regeneration} 740 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -200 0 0 {name=MQ1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l129 lab=vdda}
C {lab_pin.sym} 1080 -200 0 0 {name=l130 lab=a2}
C {lab_pin.sym} 1120 -170 0 0 {name=l131 lab=q}
C {lab_pin.sym} 1120 -200 0 0 {name=l132 lab=vdda}
T {set, a2 low pulls q up} 1040 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=MQ2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l133 lab=vdda}
C {lab_pin.sym} 1080 0 0 0 {name=l134 lab=qb}
C {lab_pin.sym} 1120 30 0 0 {name=l135 lab=q}
C {lab_pin.sym} 1120 0 0 0 {name=l136 lab=vdda}
T {holds q high} 1040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=MQ3 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l137 lab=q}
C {lab_pin.sym} 1080 200 0 0 {name=l138 lab=qb}
C {lab_pin.sym} 1120 230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1120 200 0 0 {name=l140 lab=vss}
T {weak, set and clear overpower it} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 400 0 0 {name=MQ4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l141 lab=vdda}
C {lab_pin.sym} 1080 400 0 0 {name=l142 lab=a1}
C {lab_pin.sym} 1120 430 0 0 {name=l143 lab=qb}
C {lab_pin.sym} 1120 400 0 0 {name=l144 lab=vdda}
T {clear, a1 low pulls qb up} 1040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 600 0 0 {name=MQ5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l145 lab=vdda}
C {lab_pin.sym} 1080 600 0 0 {name=l146 lab=q}
C {lab_pin.sym} 1120 630 0 0 {name=l147 lab=qb}
C {lab_pin.sym} 1120 600 0 0 {name=l148 lab=vdda}
T {holds qb high} 1040 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 800 0 0 {name=MQ6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l149 lab=qb}
C {lab_pin.sym} 1080 800 0 0 {name=l150 lab=q}
C {lab_pin.sym} 1120 830 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1120 800 0 0 {name=l152 lab=vss}
T {weak, set and clear overpower it} 1040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1000 0 0 {name=CQ model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 970 0 0 {name=l153 lab=q}
C {lab_pin.sym} 1100 1030 0 0 {name=l154 lab=vss}
T {slows q against gate kicks} 1040 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1200 0 0 {name=CQB model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 0 {name=l155 lab=qb}
C {lab_pin.sym} 1100 1230 0 0 {name=l156 lab=vss}
T {slows qb against gate kicks} 1040 1250 0 0 0.2 0.2 {}
