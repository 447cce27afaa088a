v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fp_colslice: precharge, WDE-gated cross-coupled write driver, StrongARM, isolated NAND SR latch, Q driver} -400 -1400 0 0 0.2 0.2 {}
T {offset (kit 3.9 mV um nmos, 2.2 mV um pmos): pair 2x3.5u/0.13u a side = 0.91 um2, 4.1 mV each, 5.8 mV pair} -400 -1378 0 0 0.2 0.2 {}
T {latch NMOS 1 um2: 3.9 mV each, referred x1.9 at ff behind a 2x2u pair, the largest term; latch PMOS 0.4 um2, referred x0.1: < 1 mV} -400 -1356 0 0 0.2 0.2 {}
T {measured at ff (10 samples, schematic): the latch NMOS at 2u and the reset PMOS at 0.3u each add about 2 mV to sigma} -400 -1334 0 0 0.2 0.2 {}
T {fp_repslice: fp_colslice plus C1, the designed offset (the only change)} -400 -1312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PCH_N}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=BL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {M1,M2 precharge 0.3u: their turn-off lifts a floating line ~30 mV per um above VDD (R8); a written BL back within 20 mV in 1.3 ns at ss} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=PCH_N}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=BLB}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=VDD}
T {M2: as M1} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=DB}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=D}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=VSS}
T {M4,M5 D inverter, minimum: D is stable all cycle} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=D}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=DB}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=VDD}
T {M5: 2x M4} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=WDEB}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=WDE}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=VSS}
T {M6,M7 WDE inverter for the pull-up enables} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=WDE}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=WDEB}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=VDD}
T {M7: 2x M6} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=BLB}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=WDE}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=NW1}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=VSS}
T {M8,M9 D=1 pulls BLB low; WDE device on the line: off, it leaves BL alone (DR-1)} 1960 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=NW1}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=D}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=VSS}
T {M9: 1u stack overpowers the cell pull-up, BL near 0 well within the window} 2280 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l33 lab=BL}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=WDE}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=NW2}
C {lab_pin.sym} 20 240 0 0 {name=l36 lab=VSS}
T {M10,M11 D=0 pulls BL low, as M8,M9} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 0 {name=l37 lab=NW2}
C {lab_pin.sym} 300 240 0 0 {name=l38 lab=DB}
C {lab_pin.sym} 340 270 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 340 240 0 0 {name=l40 lab=VSS}
T {M11: as M9} 360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 240 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 620 240 0 0 {name=l42 lab=WDEB}
C {lab_pin.sym} 660 270 0 0 {name=l43 lab=PW1}
C {lab_pin.sym} 660 240 0 0 {name=l44 lab=VDD}
T {M12,M13 cross-coupled pull-up holds the high line, on only with WDE} 680 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 0 {name=l45 lab=PW1}
C {lab_pin.sym} 940 240 0 0 {name=l46 lab=BLB}
C {lab_pin.sym} 980 270 0 0 {name=l47 lab=BL}
C {lab_pin.sym} 980 240 0 0 {name=l48 lab=VDD}
T {M13: gate on the low line} 1000 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 240 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 210 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1260 240 0 0 {name=l50 lab=WDEB}
C {lab_pin.sym} 1300 270 0 0 {name=l51 lab=PW2}
C {lab_pin.sym} 1300 240 0 0 {name=l52 lab=VDD}
T {M14,M15 as M12,M13 for BLB} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 240 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=l53 lab=PW2}
C {lab_pin.sym} 1580 240 0 0 {name=l54 lab=BL}
C {lab_pin.sym} 1620 270 0 0 {name=l55 lab=BLB}
C {lab_pin.sym} 1620 240 0 0 {name=l56 lab=VDD}
T {M15: gate on the low line} 1640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 240 0 0 {name=M16 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 210 0 0 {name=l57 lab=TAIL}
C {lab_pin.sym} 1900 240 0 0 {name=l58 lab=SAE}
C {lab_pin.sym} 1940 270 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1940 240 0 0 {name=l60 lab=VSS}
T {M16 tail 0.8u: low pair Vov (pre-gain, latch offset referral), t_sa about 0.3 ns at ss} 1960 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 240 0 0 {name=M17 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 210 0 0 {name=l61 lab=X}
C {lab_pin.sym} 2220 240 0 0 {name=l62 lab=BL}
C {lab_pin.sym} 2260 270 0 0 {name=l63 lab=TAIL}
C {lab_pin.sym} 2260 240 0 0 {name=l64 lab=VSS}
T {M17 pair A1 (ABBA): 2 fingers 1.75u/0.13u; 2x3.5u a side for its lower Vov, which refers less latch offset (ff sigma 12 -> 9 mV)} 2280 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M18 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l65 lab=Y}
C {lab_pin.sym} -20 480 0 0 {name=l66 lab=BLB}
C {lab_pin.sym} 20 510 0 0 {name=l67 lab=TAIL}
C {lab_pin.sym} 20 480 0 0 {name=l68 lab=VSS}
T {M18 pair B1} 40 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 480 0 0 {name=M19 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 450 0 0 {name=l69 lab=Y}
C {lab_pin.sym} 300 480 0 0 {name=l70 lab=BLB}
C {lab_pin.sym} 340 510 0 0 {name=l71 lab=TAIL}
C {lab_pin.sym} 340 480 0 0 {name=l72 lab=VSS}
T {M19 pair B2} 360 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 480 0 0 {name=M20 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 0 {name=l73 lab=X}
C {lab_pin.sym} 620 480 0 0 {name=l74 lab=BL}
C {lab_pin.sym} 660 510 0 0 {name=l75 lab=TAIL}
C {lab_pin.sym} 660 480 0 0 {name=l76 lab=VSS}
T {M20 pair A2} 680 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=M21 l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 940 480 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 980 510 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 980 480 0 0 {name=l80 lab=VSS}
T {M21 dummy row (4 fingers as the pair's) at the pair's end, every terminal on VSS: no junction on TAIL} 1000 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 480 0 0 {name=M22 l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 450 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1260 480 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1300 510 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1300 480 0 0 {name=l84 lab=VSS}
T {M22 dummy row at the other end, as M21} 1320 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=M23 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l85 lab=SN}
C {lab_pin.sym} 1580 480 0 0 {name=l86 lab=RN}
C {lab_pin.sym} 1620 510 0 0 {name=l87 lab=X}
C {lab_pin.sym} 1620 480 0 0 {name=l88 lab=VSS}
T {M23,M24 latch NMOS 4u/0.25u: 1 um2, 3.9 mV each; L 0.25 least referred offset; at 2u sigma rose about 2 mV} 1640 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 480 0 0 {name=M24 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 450 0 0 {name=l89 lab=RN}
C {lab_pin.sym} 1900 480 0 0 {name=l90 lab=SN}
C {lab_pin.sym} 1940 510 0 0 {name=l91 lab=Y}
C {lab_pin.sym} 1940 480 0 0 {name=l92 lab=VSS}
T {M24: as M23} 1960 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 480 0 0 {name=M25 l=0.4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 450 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2220 480 0 0 {name=l94 lab=RN}
C {lab_pin.sym} 2260 510 0 0 {name=l95 lab=SN}
C {lab_pin.sym} 2260 480 0 0 {name=l96 lab=VDD}
T {M25,M26 latch PMOS 1u/0.4u: 0.4 um2; weak, so the NMOS regenerate} 2280 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=M26 l=0.4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} -20 720 0 0 {name=l98 lab=SN}
C {lab_pin.sym} 20 750 0 0 {name=l99 lab=RN}
C {lab_pin.sym} 20 720 0 0 {name=l100 lab=VDD}
T {M26: as M25} 40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 720 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 690 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 300 720 0 0 {name=l102 lab=SAE}
C {lab_pin.sym} 340 750 0 0 {name=l103 lab=SN}
C {lab_pin.sym} 340 720 0 0 {name=l104 lab=VDD}
T {M27-M30 reset with SAE low, 0.5u: at 0.3u their mismatch as SAE rises added about 2 mV to sigma} 360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 720 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 620 720 0 0 {name=l106 lab=SAE}
C {lab_pin.sym} 660 750 0 0 {name=l107 lab=RN}
C {lab_pin.sym} 660 720 0 0 {name=l108 lab=VDD}
T {M28 reset RN} 680 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 940 720 0 0 {name=l110 lab=SAE}
C {lab_pin.sym} 980 750 0 0 {name=l111 lab=X}
C {lab_pin.sym} 980 720 0 0 {name=l112 lab=VDD}
T {M29 reset X} 1000 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 720 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1260 720 0 0 {name=l114 lab=SAE}
C {lab_pin.sym} 1300 750 0 0 {name=l115 lab=Y}
C {lab_pin.sym} 1300 720 0 0 {name=l116 lab=VDD}
T {M30 reset Y} 1320 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l117 lab=SI}
C {lab_pin.sym} 1580 720 0 0 {name=l118 lab=SN}
C {lab_pin.sym} 1620 750 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1620 720 0 0 {name=l120 lab=VSS}
T {M31-M34 two inverters SN to SB, both at minimum: they isolate the SR state from SN (RV-7)} 1640 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 720 0 0 {name=M32 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 690 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1900 720 0 0 {name=l122 lab=SN}
C {lab_pin.sym} 1940 750 0 0 {name=l123 lab=SI}
C {lab_pin.sym} 1940 720 0 0 {name=l124 lab=VDD}
T {M32 1.5x M31: SI rises quickly as SN falls} 1960 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 720 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 690 0 0 {name=l125 lab=SB}
C {lab_pin.sym} 2220 720 0 0 {name=l126 lab=SI}
C {lab_pin.sym} 2260 750 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2260 720 0 0 {name=l128 lab=VSS}
T {M33 buffer stage 2} 2280 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l130 lab=SI}
C {lab_pin.sym} 20 990 0 0 {name=l131 lab=SB}
C {lab_pin.sym} 20 960 0 0 {name=l132 lab=VDD}
T {M34 buffer stage 2} 40 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 960 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 930 0 0 {name=l133 lab=RI}
C {lab_pin.sym} 300 960 0 0 {name=l134 lab=RN}
C {lab_pin.sym} 340 990 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 340 960 0 0 {name=l136 lab=VSS}
T {M35-M38 buffer RN to RB, as M31-M34} 360 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 960 0 0 {name=M36 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 930 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 620 960 0 0 {name=l138 lab=RN}
C {lab_pin.sym} 660 990 0 0 {name=l139 lab=RI}
C {lab_pin.sym} 660 960 0 0 {name=l140 lab=VDD}
T {M36 as M32} 680 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 960 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 0 {name=l141 lab=RB}
C {lab_pin.sym} 940 960 0 0 {name=l142 lab=RI}
C {lab_pin.sym} 980 990 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 980 960 0 0 {name=l144 lab=VSS}
T {M37 as M33} 1000 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 960 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 930 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1260 960 0 0 {name=l146 lab=RI}
C {lab_pin.sym} 1300 990 0 0 {name=l147 lab=RB}
C {lab_pin.sym} 1300 960 0 0 {name=l148 lab=VDD}
T {M38 as M34} 1320 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l149 lab=QL}
C {lab_pin.sym} 1580 960 0 0 {name=l150 lab=SB}
C {lab_pin.sym} 1620 990 0 0 {name=l151 lab=NL1}
C {lab_pin.sym} 1620 960 0 0 {name=l152 lab=VSS}
T {M39-M42 NAND: QL = !(SB.QB); SB low sets Q=1; minimum, it moves only when the data does} 1640 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 960 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 930 0 0 {name=l153 lab=NL1}
C {lab_pin.sym} 1900 960 0 0 {name=l154 lab=QB}
C {lab_pin.sym} 1940 990 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1940 960 0 0 {name=l156 lab=VSS}
T {M40 NAND stack} 1960 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 960 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 930 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 2220 960 0 0 {name=l158 lab=SB}
C {lab_pin.sym} 2260 990 0 0 {name=l159 lab=QL}
C {lab_pin.sym} 2260 960 0 0 {name=l160 lab=VDD}
T {M41 NAND pull-up} 2280 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l162 lab=QB}
C {lab_pin.sym} 20 1230 0 0 {name=l163 lab=QL}
C {lab_pin.sym} 20 1200 0 0 {name=l164 lab=VDD}
T {M42 NAND pull-up} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=l165 lab=QB}
C {lab_pin.sym} 300 1200 0 0 {name=l166 lab=RB}
C {lab_pin.sym} 340 1230 0 0 {name=l167 lab=NL2}
C {lab_pin.sym} 340 1200 0 0 {name=l168 lab=VSS}
T {M43-M46 NAND: QB = !(RB.QL); RB low sets Q=0} 360 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=l169 lab=NL2}
C {lab_pin.sym} 620 1200 0 0 {name=l170 lab=QL}
C {lab_pin.sym} 660 1230 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 660 1200 0 0 {name=l172 lab=VSS}
T {M44 NAND stack} 680 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 940 1200 0 0 {name=l174 lab=RB}
C {lab_pin.sym} 980 1230 0 0 {name=l175 lab=QB}
C {lab_pin.sym} 980 1200 0 0 {name=l176 lab=VDD}
T {M45 NAND pull-up} 1000 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1200 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 1260 1200 0 0 {name=l178 lab=QL}
C {lab_pin.sym} 1300 1230 0 0 {name=l179 lab=QB}
C {lab_pin.sym} 1300 1200 0 0 {name=l180 lab=VDD}
T {M46 NAND pull-up} 1320 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l181 lab=Q}
C {lab_pin.sym} 1580 1200 0 0 {name=l182 lab=QB}
C {lab_pin.sym} 1620 1230 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1620 1200 0 0 {name=l184 lab=VSS}
T {M47,M48 Q driver on the Q pin: a kit flop D + 10 fF in < 0.15 ns at ss, no kit buffer behind it; PMOS 3x for the rising edge through the NAND} 1640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1200 0 0 {name=M48 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1170 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 1900 1200 0 0 {name=l186 lab=QB}
C {lab_pin.sym} 1940 1230 0 0 {name=l187 lab=Q}
C {lab_pin.sym} 1940 1200 0 0 {name=l188 lab=VDD}
T {M48: 3x M47} 1960 1140 0 0 0.2 0.2 {}
C {iopin.sym} -300 -1000 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -980 0 0 {name=p2 lab=BLB}
C {iopin.sym} -300 -960 0 0 {name=p3 lab=PCH_N}
C {iopin.sym} -300 -940 0 0 {name=p4 lab=WDE}
C {iopin.sym} -300 -920 0 0 {name=p5 lab=D}
C {iopin.sym} -300 -900 0 0 {name=p6 lab=SAE}
C {iopin.sym} -300 -880 0 0 {name=p7 lab=Q}
C {iopin.sym} -300 -860 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 -840 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1440 0 0 {name=C2 model=cap_cmim w=1.15u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1410 0 0 {name=l901 lab=VSS}
C {lab_pin.sym} 400 1470 0 0 {name=l902 lab=BL}
C {sg13g2_pr/cap_cmim.sym} 800 1440 0 0 {name=C3 model=cap_cmim w=1.15u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1410 0 0 {name=l903 lab=VSS}
C {lab_pin.sym} 800 1470 0 0 {name=l904 lab=BLB}
T {C2,C3 bitline MIMs, 47 fF each, bottom plate on the line, top plate on VSS: the line slows so that code 0 fails} 380 1500 0 0 0.2 0.2 {}
T {at every corner (R5); 1.15 um wide, the widest MIM that fits the 2.64 um column} 380 1522 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=C1 model=cap_cmim w=1.15u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l193 lab=BL}
C {lab_pin.sym} 0 1470 0 0 {name=l194 lab=SAE}
T {C1 designed offset: MIM from SAE lifts BL as SAE rises; its length sets D} 30 1380 0 0 0.2 0.2 {}
