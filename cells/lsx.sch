v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {opin.sym} -400 120 0 0 {name=p4 lab=out}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vbp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vbn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=nd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=6u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=out}
T {body on source, large area for flicker noise} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=M2 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=out}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vdda}
T {wide, Vdsat under 0.25 V at 85 C} 280 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=M3 l=4u w=1.89u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=nd}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {with the x trim sink at code 32, four times the servo replica current} 600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l13 lab=out}
C {lab_pin.sym} -20 240 0 0 {name=l14 lab=nd}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l16 lab=vss}
T {shunt feedback, takes the rest} -40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 240 0 0 {name=C1 model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 210 0 0 {name=l17 lab=nz}
C {lab_pin.sym} 320 270 0 0 {name=l18 lab=out}
T {compensation, 0.55 pF with R1} 280 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 240 0 0 {name=R1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 210 0 0 {name=l19 lab=nd}
C {lab_pin.sym} 640 270 0 0 {name=l20 lab=nz}
T {19 kOhm zero, damps the follower so C1 can be small enough for the trim to settle} 600 300 0 0 0.2 0.2 {}
