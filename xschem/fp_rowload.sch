v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fp_rowload: one array row's wordline load, no cells. 16 cell pitches of 2.64 um, WL on Metal3.} 0 -400 0 0 0.3 0.3 {}
T {Per pitch: Rw = 2.64 um x 1.54 ohm/um = 4.1 ohm (ORFS setRC Metal3), Cw = 0.65 fF (see fp_array.spice).} 0 -370 0 0 0.25 0.25 {}
T {Per pitch two access-size NMOS (w=0.15u l=0.13u, as in fp_cell): MAk with D,S at VSS is the side whose} 0 -340 0 0 0.25 0.25 {}
T {storage node holds 0 (channel forms as WL rises); MBk with D,S at VDD the side holding 1 (BL precharged: overlap only).} 0 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=WLN}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MB0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l5 lab=WLN}
C {lab_pin.sym} 20 120 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=CW0 model=cparasitic C=0.65f spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l9 lab=WLN}
C {lab_pin.sym} 0 330 0 0 {name=l10 lab=VSS}
C {res.sym} 150 450 0 0 {name=RW0 value=4.1 m=1}
C {lab_pin.sym} 150 420 0 0 {name=l11 lab=WLN}
C {lab_pin.sym} 150 480 0 0 {name=l12 lab=w1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=w1}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l17 lab=w1}
C {lab_pin.sym} 320 120 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 320 180 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 320 150 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=CW1 model=cparasitic C=0.65f spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l21 lab=w1}
C {lab_pin.sym} 300 330 0 0 {name=l22 lab=VSS}
C {res.sym} 450 450 0 0 {name=RW1 value=4.1 m=1}
C {lab_pin.sym} 450 420 0 0 {name=l23 lab=w1}
C {lab_pin.sym} 450 480 0 0 {name=l24 lab=w2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=w2}
C {lab_pin.sym} 620 -30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l29 lab=w2}
C {lab_pin.sym} 620 120 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 620 180 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 620 150 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=CW2 model=cparasitic C=0.65f spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l33 lab=w2}
C {lab_pin.sym} 600 330 0 0 {name=l34 lab=VSS}
C {res.sym} 750 450 0 0 {name=RW2 value=4.1 m=1}
C {lab_pin.sym} 750 420 0 0 {name=l35 lab=w2}
C {lab_pin.sym} 750 480 0 0 {name=l36 lab=w3}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MA3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l37 lab=w3}
C {lab_pin.sym} 920 -30 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 920 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MB3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 150 0 0 {name=l41 lab=w3}
C {lab_pin.sym} 920 120 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 920 180 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 920 150 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=CW3 model=cparasitic C=0.65f spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l45 lab=w3}
C {lab_pin.sym} 900 330 0 0 {name=l46 lab=VSS}
C {res.sym} 1050 450 0 0 {name=RW3 value=4.1 m=1}
C {lab_pin.sym} 1050 420 0 0 {name=l47 lab=w3}
C {lab_pin.sym} 1050 480 0 0 {name=l48 lab=w4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MA4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l49 lab=w4}
C {lab_pin.sym} 1220 -30 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1220 30 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MB4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l53 lab=w4}
C {lab_pin.sym} 1220 120 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1220 180 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1220 150 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=CW4 model=cparasitic C=0.65f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l57 lab=w4}
C {lab_pin.sym} 1200 330 0 0 {name=l58 lab=VSS}
C {res.sym} 1350 450 0 0 {name=RW4 value=4.1 m=1}
C {lab_pin.sym} 1350 420 0 0 {name=l59 lab=w4}
C {lab_pin.sym} 1350 480 0 0 {name=l60 lab=w5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MA5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l61 lab=w5}
C {lab_pin.sym} 1520 -30 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1520 30 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=MB5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 150 0 0 {name=l65 lab=w5}
C {lab_pin.sym} 1520 120 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1520 180 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1520 150 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 300 0 0 {name=CW5 model=cparasitic C=0.65f spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l69 lab=w5}
C {lab_pin.sym} 1500 330 0 0 {name=l70 lab=VSS}
C {res.sym} 1650 450 0 0 {name=RW5 value=4.1 m=1}
C {lab_pin.sym} 1650 420 0 0 {name=l71 lab=w5}
C {lab_pin.sym} 1650 480 0 0 {name=l72 lab=w6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MA6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l73 lab=w6}
C {lab_pin.sym} 1820 -30 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1820 30 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=MB6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 150 0 0 {name=l77 lab=w6}
C {lab_pin.sym} 1820 120 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1820 180 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1820 150 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 300 0 0 {name=CW6 model=cparasitic C=0.65f spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l81 lab=w6}
C {lab_pin.sym} 1800 330 0 0 {name=l82 lab=VSS}
C {res.sym} 1950 450 0 0 {name=RW6 value=4.1 m=1}
C {lab_pin.sym} 1950 420 0 0 {name=l83 lab=w6}
C {lab_pin.sym} 1950 480 0 0 {name=l84 lab=w7}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MA7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l85 lab=w7}
C {lab_pin.sym} 2120 -30 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 2120 30 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 150 0 0 {name=MB7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 150 0 0 {name=l89 lab=w7}
C {lab_pin.sym} 2120 120 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 2120 180 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 2120 150 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 300 0 0 {name=CW7 model=cparasitic C=0.65f spiceprefix=X}
C {lab_pin.sym} 2100 270 0 0 {name=l93 lab=w7}
C {lab_pin.sym} 2100 330 0 0 {name=l94 lab=VSS}
C {res.sym} 2250 450 0 0 {name=RW7 value=4.1 m=1}
C {lab_pin.sym} 2250 420 0 0 {name=l95 lab=w7}
C {lab_pin.sym} 2250 480 0 0 {name=l96 lab=w8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MA8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l97 lab=w8}
C {lab_pin.sym} 2420 -30 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 2420 30 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 150 0 0 {name=MB8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 150 0 0 {name=l101 lab=w8}
C {lab_pin.sym} 2420 120 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 2420 180 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 2420 150 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 300 0 0 {name=CW8 model=cparasitic C=0.65f spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l105 lab=w8}
C {lab_pin.sym} 2400 330 0 0 {name=l106 lab=VSS}
C {res.sym} 2550 450 0 0 {name=RW8 value=4.1 m=1}
C {lab_pin.sym} 2550 420 0 0 {name=l107 lab=w8}
C {lab_pin.sym} 2550 480 0 0 {name=l108 lab=w9}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MA9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 0 0 0 {name=l109 lab=w9}
C {lab_pin.sym} 2720 -30 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 2720 30 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2720 0 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 150 0 0 {name=MB9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 150 0 0 {name=l113 lab=w9}
C {lab_pin.sym} 2720 120 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 2720 180 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 2720 150 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 300 0 0 {name=CW9 model=cparasitic C=0.65f spiceprefix=X}
C {lab_pin.sym} 2700 270 0 0 {name=l117 lab=w9}
C {lab_pin.sym} 2700 330 0 0 {name=l118 lab=VSS}
C {res.sym} 2850 450 0 0 {name=RW9 value=4.1 m=1}
C {lab_pin.sym} 2850 420 0 0 {name=l119 lab=w9}
C {lab_pin.sym} 2850 480 0 0 {name=l120 lab=w10}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MA10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=l121 lab=w10}
C {lab_pin.sym} 3020 -30 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 3020 30 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 3020 0 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 150 0 0 {name=MB10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 150 0 0 {name=l125 lab=w10}
C {lab_pin.sym} 3020 120 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 3020 180 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 3020 150 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 300 0 0 {name=CW10 model=cparasitic C=0.65f spiceprefix=X}
C {lab_pin.sym} 3000 270 0 0 {name=l129 lab=w10}
C {lab_pin.sym} 3000 330 0 0 {name=l130 lab=VSS}
C {res.sym} 3150 450 0 0 {name=RW10 value=4.1 m=1}
C {lab_pin.sym} 3150 420 0 0 {name=l131 lab=w10}
C {lab_pin.sym} 3150 480 0 0 {name=l132 lab=w11}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 0 0 0 {name=MA11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 0 0 0 {name=l133 lab=w11}
C {lab_pin.sym} 3320 -30 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 3320 30 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 3320 0 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 150 0 0 {name=MB11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 150 0 0 {name=l137 lab=w11}
C {lab_pin.sym} 3320 120 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 3320 180 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 3320 150 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3300 300 0 0 {name=CW11 model=cparasitic C=0.65f spiceprefix=X}
C {lab_pin.sym} 3300 270 0 0 {name=l141 lab=w11}
C {lab_pin.sym} 3300 330 0 0 {name=l142 lab=VSS}
C {res.sym} 3450 450 0 0 {name=RW11 value=4.1 m=1}
C {lab_pin.sym} 3450 420 0 0 {name=l143 lab=w11}
C {lab_pin.sym} 3450 480 0 0 {name=l144 lab=w12}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MA12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 0 0 0 {name=l145 lab=w12}
C {lab_pin.sym} 3620 -30 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 3620 30 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 3620 0 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 150 0 0 {name=MB12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 150 0 0 {name=l149 lab=w12}
C {lab_pin.sym} 3620 120 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 3620 180 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 3620 150 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 300 0 0 {name=CW12 model=cparasitic C=0.65f spiceprefix=X}
C {lab_pin.sym} 3600 270 0 0 {name=l153 lab=w12}
C {lab_pin.sym} 3600 330 0 0 {name=l154 lab=VSS}
C {res.sym} 3750 450 0 0 {name=RW12 value=4.1 m=1}
C {lab_pin.sym} 3750 420 0 0 {name=l155 lab=w12}
C {lab_pin.sym} 3750 480 0 0 {name=l156 lab=w13}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 0 0 0 {name=MA13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 0 0 0 {name=l157 lab=w13}
C {lab_pin.sym} 3920 -30 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 3920 30 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 3920 0 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 150 0 0 {name=MB13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 150 0 0 {name=l161 lab=w13}
C {lab_pin.sym} 3920 120 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 3920 180 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 3920 150 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3900 300 0 0 {name=CW13 model=cparasitic C=0.65f spiceprefix=X}
C {lab_pin.sym} 3900 270 0 0 {name=l165 lab=w13}
C {lab_pin.sym} 3900 330 0 0 {name=l166 lab=VSS}
C {res.sym} 4050 450 0 0 {name=RW13 value=4.1 m=1}
C {lab_pin.sym} 4050 420 0 0 {name=l167 lab=w13}
C {lab_pin.sym} 4050 480 0 0 {name=l168 lab=w14}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=MA14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 0 0 0 {name=l169 lab=w14}
C {lab_pin.sym} 4220 -30 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 4220 30 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 4220 0 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 150 0 0 {name=MB14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 150 0 0 {name=l173 lab=w14}
C {lab_pin.sym} 4220 120 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 4220 180 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 4220 150 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4200 300 0 0 {name=CW14 model=cparasitic C=0.65f spiceprefix=X}
C {lab_pin.sym} 4200 270 0 0 {name=l177 lab=w14}
C {lab_pin.sym} 4200 330 0 0 {name=l178 lab=VSS}
C {res.sym} 4350 450 0 0 {name=RW14 value=4.1 m=1}
C {lab_pin.sym} 4350 420 0 0 {name=l179 lab=w14}
C {lab_pin.sym} 4350 480 0 0 {name=l180 lab=WLF}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 0 0 0 {name=MA15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 0 0 0 {name=l181 lab=WLF}
C {lab_pin.sym} 4520 -30 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 4520 30 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 4520 0 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 150 0 0 {name=MB15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 150 0 0 {name=l185 lab=WLF}
C {lab_pin.sym} 4520 120 0 0 {name=l186 lab=VDD}
C {lab_pin.sym} 4520 180 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 4520 150 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4500 300 0 0 {name=CW15 model=cparasitic C=0.65f spiceprefix=X}
C {lab_pin.sym} 4500 270 0 0 {name=l189 lab=WLF}
C {lab_pin.sym} 4500 330 0 0 {name=l190 lab=VSS}
T {MA: gate load of a 0-side access device, D/S tied low} -40 60 0 0 0.2 0.2 {}
T {MB: gate load of a 1-side access device, D/S tied high} -40 210 0 0 0.2 0.2 {}
T {CW: Metal3 WL wire + poly stub, one pitch; RW: Metal3 resistance, one pitch: an ideal R, as signoff takes no kit Rparasitic inside a leaf} -40 360 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=WLN}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=WLF}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=VSS}
