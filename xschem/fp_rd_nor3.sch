v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fp_rd_nor3: row select Y = /(A+B+C); A, B predecode lines, C = EN_N (last to move, its PMOS next to Y)} 0 -400 0 0 0.2 0.2 {}
T {MP1-MP3: 3-stack 2u each (~0.7u effective) drives the driver input (~5 fF) in ~50 ps at tt} 0 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l5 lab=n1}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=B}
C {lab_pin.sym} 20 -150 0 0 {name=l7 lab=n2}
C {lab_pin.sym} 20 -180 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l9 lab=n2}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=C}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 20 -60 0 0 {name=l12 lab=VDD}
T {MN1-MN3: 0.84u each; MN3 alone pulls Y low when EN_N rises: fast WL turn-off (DWL sets SAE)} 300 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l13 lab=Y}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=A}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l17 lab=Y}
C {lab_pin.sym} 180 100 0 0 {name=l18 lab=B}
C {lab_pin.sym} 220 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN3 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=C}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=B}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=C}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=Y}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VSS}
