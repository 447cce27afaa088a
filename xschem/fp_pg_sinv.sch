v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fp_pg_sinv: stacked inverter, one stage of the start's clock delay} 0 -330 0 0 0.2 0.2 {}
T {two minimum devices in series each side: about 75 ps a stage at tt for about 1.5 fF of switched node} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -180 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -150 0 0 {name=l3 lab=pm}
C {lab_pin.sym} 20 -180 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=pm}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 20 -60 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 90 0 0 {name=l11 lab=nm}
C {lab_pin.sym} 20 60 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l13 lab=nm}
C {lab_pin.sym} -20 180 0 0 {name=l14 lab=A}
C {lab_pin.sym} 20 210 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 180 0 0 {name=l16 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
