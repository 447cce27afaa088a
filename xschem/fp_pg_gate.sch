v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fp_pg_gate: the line's start, the delayed clock gated by RD or WR} 0 -560 0 0 0.2 0.2 {}
T {DCK = C . (RD + WR), an OAI21 and an inverter; DCK rises only once RD or WR is high, so a read} 0 -530 0 0 0.2 0.2 {}
T {whose RD settles late still gets its pulse, and an idle cycle moves no node of the line} 0 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -360 0 0 {name=l2 lab=C}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=DCKN}
C {lab_pin.sym} 20 -360 0 0 {name=l4 lab=VDD}
T {RD and WR in series: 0.6u, twice MP1} 300 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -20 -240 0 0 {name=l6 lab=RD}
C {lab_pin.sym} 20 -210 0 0 {name=l7 lab=gm}
C {lab_pin.sym} 20 -240 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 0 {name=l9 lab=gm}
C {lab_pin.sym} -20 -120 0 0 {name=l10 lab=WR}
C {lab_pin.sym} 20 -90 0 0 {name=l11 lab=DCKN}
C {lab_pin.sym} 20 -120 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=DCKN}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=C}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=gn}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l17 lab=gn}
C {lab_pin.sym} -20 120 0 0 {name=l18 lab=RD}
C {lab_pin.sym} 20 150 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 120 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l21 lab=gn}
C {lab_pin.sym} 180 120 0 0 {name=l22 lab=WR}
C {lab_pin.sym} 220 150 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 120 0 0 {name=l24 lab=VSS}
T {output: the line's first stage (1.5 um of gate) and the two WLEN buffers} 500 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -240 0 0 {name=MP4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -270 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 480 -240 0 0 {name=l26 lab=DCKN}
C {lab_pin.sym} 520 -210 0 0 {name=l27 lab=DCK}
C {lab_pin.sym} 520 -240 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 0 {name=l29 lab=DCK}
C {lab_pin.sym} 480 -60 0 0 {name=l30 lab=DCKN}
C {lab_pin.sym} 520 -30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 520 -60 0 0 {name=l32 lab=VSS}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=C}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=RD}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=WR}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=DCK}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=VSS}
