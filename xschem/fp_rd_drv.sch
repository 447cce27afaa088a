v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fp_rd_drv: wordline driver, two inverters (IN high = WL high); the same cell drives WL, RWL and DWL} 0 -300 0 0 0.2 0.2 {}
T {MP1/MN1: 2u/1u, fanout ~2 to the output pair, NOR3 (3-stack pull-up) sees ~5 fF} 0 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
T {MP2: 4u, WL 10-90% rise <= 150 ps at ss into a row (~30 fF); MN2: 2u, fast WL fall (DWL sets SAE)} 300 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -150 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -120 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 320 -90 0 0 {name=l11 lab=WL}
C {lab_pin.sym} 320 -120 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=WL}
C {lab_pin.sym} 280 60 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 320 90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 60 0 0 {name=l16 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=WL}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
