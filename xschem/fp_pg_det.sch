v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fp_pg_det: dummy-WL far-end detector, inverter skewed to a low threshold (~0.5 V at tt)} 0 -260 0 0 0.2 0.2 {}
T {so Y rises only once DWLF is well down (DR-4: SAE after the far-end WL is off)} 0 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=VDD}
T {MN1 2u vs MP1 1.5u: pull-down holds Y low until DWLF is low; MP1 drives 2 NAND2, NAND2, inverter (~10 fF)} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=Y}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
