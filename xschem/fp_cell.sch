v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fp_cell: 6T, sg13_lv, logic rules. Sizes set by leakage first (ff 85 C budget) then read stability.} -300 -400 0 0 0.3 0.3 {}
T {MPUQ/MPUQB pull-ups: w=0.15u l=0.40u; the long L cuts PMOS off-current 4x (0.16 vs 0.70 nA at ff 85 C)} -300 -370 0 0 0.2 0.2 {}
T {and keeps them weak against the access device so that sf writes.} -300 -350 0 0 0.2 0.2 {}
T {MPDQ/MPDQB pull-downs: w=0.30u l=0.13u; NMOS off-current is flat to 0.3 um (narrow-width effect), rises with L (halo).} -300 -330 0 0 0.2 0.2 {}
T {MPGQ/MPGQB access: w=0.15u l=0.13u, the least-leaking NMOS; weakest drawable, sets the read current.} -300 -310 0 0 0.2 0.2 {}
T {Vage_q / Vage_qb: AGING MODEL, NOT A CIRCUIT ELEMENT (DR-7). V(gate) = V(other node) + age: the aged pull-up's} -300 -280 0 0 0.2 0.2 {}
T {|Vth| is effectively age higher; kit device and its mismatch untouched. Default 0 (fresh).} -300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPUQ l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=Q}
C {lab_pin.sym} -20 -100 0 0 {name=l4 lab=gq}
C {vsource.sym} -100 -100 0 0 {name=Vage_q value=\{age_q\} savecurrent=false}
C {lab_pin.sym} -100 -130 0 0 {name=l5 lab=gq}
C {lab_pin.sym} -100 -70 0 0 {name=l6 lab=QB}
T {Vage_q: aging model (DR-7), pull-up driving Q} -250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MPDQ l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=Q}
C {lab_pin.sym} -20 60 0 0 {name=l8 lab=QB}
C {lab_pin.sym} 20 90 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MPGQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=BL}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=WL}
C {lab_pin.sym} 20 230 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 20 200 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPUQB l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 420 -100 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 420 -70 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=gqb}
C {vsource.sym} 300 -100 0 0 {name=Vage_qb value=\{age_qb\} savecurrent=false}
C {lab_pin.sym} 300 -130 0 0 {name=l19 lab=gqb}
C {lab_pin.sym} 300 -70 0 0 {name=l20 lab=Q}
T {Vage_qb: aging model (DR-7), pull-up driving QB} 250 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MPDQB l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l21 lab=QB}
C {lab_pin.sym} 380 60 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 420 90 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 60 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MPGQB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=BLB}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=WL}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=QB}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=BLB}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=WL}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VSS}
