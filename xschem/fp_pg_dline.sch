v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fp_pg_dline: current-starved delay line of 8 inverters; only the edge that carries the rising IN is starved: N sections (input rising) in the pull-down, P sections (input falling) in the pull-up} 0 -800 0 0 0.2 0.2 {}
T {N section: footer f = bypass MB (gate = bit complement: on when the bit is 0) || starve unit MS (gate at VDD); P section: header h = bypass MBP (gate = bit: on when 0) || starve unit MSP (gate at VSS): no bias node} 0 -770 0 0 0.2 0.2 {}
T {bit 0 starves section 1, bit 1 sections 2-3, bit 2 sections 4-7 (binary-weighted: 1, 2, 4 starving devices); sections alternate P, N, so t_pw(c) ~ t_pw(0) + c * STEP, steps alternating P and N} 0 -740 0 0 0.2 0.2 {}
T {STEP (~30 ps at tt) is set by MS (N) and MSP (P), sized for equal steps at tt; section 0 (MSB, always on) is the base: it alone sets t_pw(0) and delays the edge until the code has settled} 0 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -470 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=MN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 0 {name=l5 lab=n1}
C {lab_pin.sym} -20 -350 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -320 0 0 {name=l7 lab=f0}
C {lab_pin.sym} 20 -350 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MSB l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=f0}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -650 0 0 {name=MBP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -680 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 480 -650 0 0 {name=l14 lab=C0}
C {lab_pin.sym} 520 -620 0 0 {name=l15 lab=h1}
C {lab_pin.sym} 520 -650 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -650 0 0 {name=MSP1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -680 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 630 -650 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 670 -620 0 0 {name=l19 lab=h1}
C {lab_pin.sym} 670 -650 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=MP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -530 0 0 {name=l21 lab=h1}
C {lab_pin.sym} 480 -500 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 520 -470 0 0 {name=l23 lab=n2}
C {lab_pin.sym} 520 -500 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -350 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -380 0 0 {name=l25 lab=n2}
C {lab_pin.sym} 480 -350 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 520 -320 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 520 -350 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 980 -500 0 0 {name=l30 lab=n2}
C {lab_pin.sym} 1020 -470 0 0 {name=l31 lab=n3}
C {lab_pin.sym} 1020 -500 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -350 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -380 0 0 {name=l33 lab=n3}
C {lab_pin.sym} 980 -350 0 0 {name=l34 lab=n2}
C {lab_pin.sym} 1020 -320 0 0 {name=l35 lab=f2}
C {lab_pin.sym} 1020 -350 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l37 lab=f2}
C {lab_pin.sym} 980 -200 0 0 {name=l38 lab=C1N}
C {lab_pin.sym} 1020 -170 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 -200 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -200 0 0 {name=MS2 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -230 0 0 {name=l41 lab=f2}
C {lab_pin.sym} 1130 -200 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1170 -170 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1170 -200 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -650 0 0 {name=MBP3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -680 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1480 -650 0 0 {name=l46 lab=C1}
C {lab_pin.sym} 1520 -620 0 0 {name=l47 lab=h3}
C {lab_pin.sym} 1520 -650 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -650 0 0 {name=MSP3 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -680 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1630 -650 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1670 -620 0 0 {name=l51 lab=h3}
C {lab_pin.sym} 1670 -650 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -500 0 0 {name=MP3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 0 {name=l53 lab=h3}
C {lab_pin.sym} 1480 -500 0 0 {name=l54 lab=n3}
C {lab_pin.sym} 1520 -470 0 0 {name=l55 lab=n4}
C {lab_pin.sym} 1520 -500 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -350 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -380 0 0 {name=l57 lab=n4}
C {lab_pin.sym} 1480 -350 0 0 {name=l58 lab=n3}
C {lab_pin.sym} 1520 -320 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1520 -350 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1980 -500 0 0 {name=l62 lab=n4}
C {lab_pin.sym} 2020 -470 0 0 {name=l63 lab=n5}
C {lab_pin.sym} 2020 -500 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -350 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -380 0 0 {name=l65 lab=n5}
C {lab_pin.sym} 1980 -350 0 0 {name=l66 lab=n4}
C {lab_pin.sym} 2020 -320 0 0 {name=l67 lab=f4}
C {lab_pin.sym} 2020 -350 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l69 lab=f4}
C {lab_pin.sym} 1980 -200 0 0 {name=l70 lab=C2N}
C {lab_pin.sym} 2020 -170 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2020 -200 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 -200 0 0 {name=MS4 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 -230 0 0 {name=l73 lab=f4}
C {lab_pin.sym} 2130 -200 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 2170 -170 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2170 -200 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -650 0 0 {name=MBP5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -680 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2480 -650 0 0 {name=l78 lab=C2}
C {lab_pin.sym} 2520 -620 0 0 {name=l79 lab=h5}
C {lab_pin.sym} 2520 -650 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 -650 0 0 {name=MSP5 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2670 -680 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 2630 -650 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 2670 -620 0 0 {name=l83 lab=h5}
C {lab_pin.sym} 2670 -650 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -500 0 0 {name=MP5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -530 0 0 {name=l85 lab=h5}
C {lab_pin.sym} 2480 -500 0 0 {name=l86 lab=n5}
C {lab_pin.sym} 2520 -470 0 0 {name=l87 lab=n6}
C {lab_pin.sym} 2520 -500 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -350 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -380 0 0 {name=l89 lab=n6}
C {lab_pin.sym} 2480 -350 0 0 {name=l90 lab=n5}
C {lab_pin.sym} 2520 -320 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2520 -350 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -500 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -530 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2980 -500 0 0 {name=l94 lab=n6}
C {lab_pin.sym} 3020 -470 0 0 {name=l95 lab=n7}
C {lab_pin.sym} 3020 -500 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -350 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -380 0 0 {name=l97 lab=n7}
C {lab_pin.sym} 2980 -350 0 0 {name=l98 lab=n6}
C {lab_pin.sym} 3020 -320 0 0 {name=l99 lab=f6}
C {lab_pin.sym} 3020 -350 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -200 0 0 {name=MB6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 0 {name=l101 lab=f6}
C {lab_pin.sym} 2980 -200 0 0 {name=l102 lab=C2N}
C {lab_pin.sym} 3020 -170 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 3020 -200 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 -200 0 0 {name=MS6 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3170 -230 0 0 {name=l105 lab=f6}
C {lab_pin.sym} 3130 -200 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 3170 -170 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 3170 -200 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -650 0 0 {name=MBP7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -680 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 3480 -650 0 0 {name=l110 lab=C2}
C {lab_pin.sym} 3520 -620 0 0 {name=l111 lab=h7}
C {lab_pin.sym} 3520 -650 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 -650 0 0 {name=MSP7 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3670 -680 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 3630 -650 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 3670 -620 0 0 {name=l115 lab=h7}
C {lab_pin.sym} 3670 -650 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -500 0 0 {name=MP7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -530 0 0 {name=l117 lab=h7}
C {lab_pin.sym} 3480 -500 0 0 {name=l118 lab=n7}
C {lab_pin.sym} 3520 -470 0 0 {name=l119 lab=OUT}
C {lab_pin.sym} 3520 -500 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -350 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -380 0 0 {name=l121 lab=OUT}
C {lab_pin.sym} 3480 -350 0 0 {name=l122 lab=n7}
C {lab_pin.sym} 3520 -320 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 3520 -350 0 0 {name=l124 lab=VSS}
T {N sections: MN 1u, MB 2u (bypassed: ~1 fast gate), MP 0.5u (fast reset); P sections: MP 1.5u, MBP 3u, MN 0.5u (fast reset)} 0 0 0 0 0.2 0.2 {}
T {MS 0.3u x 0.2u (N) and MSP 0.6u x 0.2u (P): the step; longer L or narrower W: longer step. MSB 0.25u x 0.13u (t_pw(0) long enough for a full dummy-WL pulse at code 0); narrower or longer: longer t_pw(0)} 0 30 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=C0}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=C1}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=C2}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=C0N}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=C1N}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=C2N}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=OUT}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=VSS}
