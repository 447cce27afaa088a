v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fp_rd_rowload: the dummy wordline's load, an upper bound of an array row (RV-9): DWLF must never fall before an array row's far end} 0 -400 0 0 0.2 0.2 {}
T {gates: 32 x 0.42u/0.13u NMOS, S/D at VSS (all in inversion: 13.4 um against a row's 4.8 um, half of it overlap only), 8 a quarter row} 0 -370 0 0 0.2 0.2 {}
T {wire: Metal2 0.2 um x 48 um (16 pitches of ~3 um): 0.103 ohm/sq -> 25 ohm, ~0.17 fF/um -> 8 fF (kit extract tech)} 0 -340 0 0 0.2 0.2 {}
C {res.sym} 0 -200 0 0 {name=R1 value=6.25 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=WLN}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=w1}
C {sg13g2_pr/cap_cpara.sym} 100 -200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 -230 0 0 {name=l3 lab=w1}
C {lab_pin.sym} 100 -170 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M1 l=0.13u w=0.42u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=w1}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VSS}
C {res.sym} 400 -200 0 0 {name=R2 value=6.25 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l9 lab=w1}
C {lab_pin.sym} 400 -170 0 0 {name=l10 lab=w2}
C {sg13g2_pr/cap_cpara.sym} 500 -200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l11 lab=w2}
C {lab_pin.sym} 500 -170 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M2 l=0.13u w=0.42u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 580 -200 0 0 {name=l14 lab=w2}
C {lab_pin.sym} 620 -170 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 -200 0 0 {name=l16 lab=VSS}
C {res.sym} 800 -200 0 0 {name=R3 value=6.25 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l17 lab=w2}
C {lab_pin.sym} 800 -170 0 0 {name=l18 lab=w3}
C {sg13g2_pr/cap_cpara.sym} 900 -200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l19 lab=w3}
C {lab_pin.sym} 900 -170 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=M3 l=0.13u w=0.42u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 980 -200 0 0 {name=l22 lab=w3}
C {lab_pin.sym} 1020 -170 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 -200 0 0 {name=l24 lab=VSS}
C {res.sym} 1200 -200 0 0 {name=R4 value=6.25 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l25 lab=w3}
C {lab_pin.sym} 1200 -170 0 0 {name=l26 lab=WLF}
C {sg13g2_pr/cap_cpara.sym} 1300 -200 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l27 lab=WLF}
C {lab_pin.sym} 1300 -170 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=M4 l=0.13u w=0.42u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1380 -200 0 0 {name=l30 lab=WLF}
C {lab_pin.sym} 1420 -170 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1420 -200 0 0 {name=l32 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=WLN}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=WLF}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
