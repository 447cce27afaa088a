v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fp_pg_warm: the pulse's end as a level, for ARM's late set} 0 -700 0 0 0.2 0.2 {}
T {WARM = /(WLENN . WARMB), WARMB = /(CLKI . WARM): set once WLEN has risen, cleared while CLKI is low} 0 -670 0 0 0.2 0.2 {}
T {ENDED = /(WARMB + WLEN): high from WLEN's fall to the CLK fall. Minimum devices: each node carries about 1.5 fF} 0 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -480 0 0 {name=l2 lab=WLENN}
C {lab_pin.sym} 20 -450 0 0 {name=l3 lab=WARM}
C {lab_pin.sym} 20 -480 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -480 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -510 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -480 0 0 {name=l6 lab=WARMB}
C {lab_pin.sym} 220 -450 0 0 {name=l7 lab=WARM}
C {lab_pin.sym} 220 -480 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -360 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 0 {name=l9 lab=WARM}
C {lab_pin.sym} -20 -360 0 0 {name=l10 lab=WLENN}
C {lab_pin.sym} 20 -330 0 0 {name=l11 lab=na}
C {lab_pin.sym} 20 -360 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l13 lab=na}
C {lab_pin.sym} -20 -240 0 0 {name=l14 lab=WARMB}
C {lab_pin.sym} 20 -210 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -240 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -480 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -510 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 480 -480 0 0 {name=l18 lab=CLKI}
C {lab_pin.sym} 520 -450 0 0 {name=l19 lab=WARMB}
C {lab_pin.sym} 520 -480 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -480 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -510 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 680 -480 0 0 {name=l22 lab=WARM}
C {lab_pin.sym} 720 -450 0 0 {name=l23 lab=WARMB}
C {lab_pin.sym} 720 -480 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -360 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -390 0 0 {name=l25 lab=WARMB}
C {lab_pin.sym} 480 -360 0 0 {name=l26 lab=CLKI}
C {lab_pin.sym} 520 -330 0 0 {name=l27 lab=nb}
C {lab_pin.sym} 520 -360 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -240 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -270 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 480 -240 0 0 {name=l30 lab=WARM}
C {lab_pin.sym} 520 -210 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 520 -240 0 0 {name=l32 lab=VSS}
T {NOR2 into the delay cell (about 2 fF), minimum: its input on WLEN adds about 0.6 fF to 40 fF} 1000 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -480 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -510 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 980 -480 0 0 {name=l34 lab=WLEN}
C {lab_pin.sym} 1020 -450 0 0 {name=l35 lab=nc}
C {lab_pin.sym} 1020 -480 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -360 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -390 0 0 {name=l37 lab=nc}
C {lab_pin.sym} 980 -360 0 0 {name=l38 lab=WARMB}
C {lab_pin.sym} 1020 -330 0 0 {name=l39 lab=ENDED}
C {lab_pin.sym} 1020 -360 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -240 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 0 {name=l41 lab=ENDED}
C {lab_pin.sym} 980 -240 0 0 {name=l42 lab=WLEN}
C {lab_pin.sym} 1020 -210 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 -240 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -240 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 0 {name=l45 lab=ENDED}
C {lab_pin.sym} 1180 -240 0 0 {name=l46 lab=WARMB}
C {lab_pin.sym} 1220 -210 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 -240 0 0 {name=l48 lab=VSS}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=WLENN}
C {iopin.sym} -400 -780 0 0 {name=p2 lab=WLEN}
C {iopin.sym} -400 -760 0 0 {name=p3 lab=CLKI}
C {iopin.sym} -400 -740 0 0 {name=p4 lab=ENDED}
C {iopin.sym} -400 -720 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -700 0 0 {name=p6 lab=VSS}
