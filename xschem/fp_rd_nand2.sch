v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fp_rd_nand2: predecode NAND2, output active low; drives 4 row NOR3 inputs (~15 fF), settles before WLEN, so near-minimum} 0 -260 0 0 0.2 0.2 {}
T {MP1, MP2: 0.84u each, rise to VDD ~ NMOS stack fall} 0 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=MP2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -120 0 0 {name=l6 lab=B}
C {lab_pin.sym} 220 -90 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 220 -120 0 0 {name=l8 lab=VDD}
T {MN1, MN2: 2-stack, 0.84u each (stack halves the drive)} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 90 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 20 60 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=B}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=B}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VSS}
