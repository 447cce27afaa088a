v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fp_dcell: replica-column dummy. The six devices and sizes of fp_cell; storage nodes tied, Q to VDD and QB to VSS,} -300 -400 0 0 0.25 0.25 {}
T {so it holds 0 on the BLB side by construction and never flips. With WL at VSS, MPGQB leaks from BLB into QB=VSS,} -300 -370 0 0 0.25 0.25 {}
T {working against a replica read (active cells hold 0 on BL). No aging source: both gates are tied, so none applies.} -300 -340 0 0 0.25 0.25 {}
T {Sizes as fp_cell: pull-ups w=0.15u l=0.40u, pull-downs w=0.30u l=0.13u, access w=0.15u l=0.13u (reasons there).} -300 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPUQ l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MPDQ l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} -20 60 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MPGQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=BL}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=WL}
C {lab_pin.sym} 20 230 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPUQB l=0.40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 420 -100 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 420 -70 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MPDQB l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 380 60 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 420 90 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 60 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MPGQB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=BLB}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=WL}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=VSS}
T {Q node (tied to VDD)} 40 -60 0 0 0.2 0.2 {}
T {QB node (tied to VSS)} 440 -60 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=BLB}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=WL}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VSS}
