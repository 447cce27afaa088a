fatpulse cellread: fp_array read through a real wordline; read current, bitline differential, flips, leakage
* ----------------------------------------------------------------------------------------------------
* cellread.sp: array read through a real wordline
* ----------------------------------------------------------------------------------------------------
* Array: the whole 16x16 fp_array with its wire loads, aged by the checkerboard. Row 0 is read (word
* 0x5555: cell r0c0 holds 1, r0c1 holds 0). WL0 is driven by a kit buffer (sg13g2_buf_4) from a 50 ps
* source edge; the other 15 wordlines are held low by kit inverters. Every bitline is precharged by a
* kit PMOS (w=1u l=0.13u) with an equalizer, released before the wordline rises, and loaded with a
* stand-in of the sense amplifier's input gate (kit NMOS w=2u l=0.5u, 1 um2, drain and source at VDD
* as the StrongARM's precharged internal nodes hold them before it fires).
* Cycle 1 (read): WL0 high for 2 ns from 1 ns; differential after 100, 200, 400 ps of WL (from WL0 50%).
* Cycle 2 (hold): precharge off, WL0 high for 10 ns from 6 ns: the bitlines run down; any cell of row 0
* whose state changes is a flip; flip time is from WL0 50% to the first storage node crossing VDD/2.
* Cell figures, each on one separate fp_cell with its own supply:
*   iread_ua: read current, WL at VDD, BL held at VDD, the 0 side aged as in the replica (age_qb).
*   static_flip: 1 if an aged cell read with both bitlines held at VDD and WL held high flips (20 ns).
*   ileak_na: one cell's leakage in standby (WL low, bitlines at VDD), mean over the last 5 ns.
.include ../spice/fp_array.spice
vdd vdd 0 {vdd}
xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 vdd 0 fp_array
* wordline 0: source edge into a kit buffer
vwl wlin 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0)
xwlb WL0 wlin vdd 0 sg13g2_buf_4
* the other wordlines held low
xwl1 WL1 vdd vdd 0 sg13g2_inv_1
xwl2 WL2 vdd vdd 0 sg13g2_inv_1
xwl3 WL3 vdd vdd 0 sg13g2_inv_1
xwl4 WL4 vdd vdd 0 sg13g2_inv_1
xwl5 WL5 vdd vdd 0 sg13g2_inv_1
xwl6 WL6 vdd vdd 0 sg13g2_inv_1
xwl7 WL7 vdd vdd 0 sg13g2_inv_1
xwl8 WL8 vdd vdd 0 sg13g2_inv_1
xwl9 WL9 vdd vdd 0 sg13g2_inv_1
xwl10 WL10 vdd vdd 0 sg13g2_inv_1
xwl11 WL11 vdd vdd 0 sg13g2_inv_1
xwl12 WL12 vdd vdd 0 sg13g2_inv_1
xwl13 WL13 vdd vdd 0 sg13g2_inv_1
xwl14 WL14 vdd vdd 0 sg13g2_inv_1
xwl15 WL15 vdd vdd 0 sg13g2_inv_1
* precharge: PCH_N low precharges; released at 0.5 ns, on again 4 to 5.5 ns, then off for cycle 2
vpch pchin 0 pwl(0 0 0.5n 0 0.55n {vdd} 4n {vdd} 4.05n 0 5.5n 0 5.55n {vdd})
xpchb pch_n pchin vdd 0 sg13g2_buf_4
.subckt bl_end bl blb pch_n vdd vss
* precharge and equalize (stand-in of the column slice's)
xp1 bl pch_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2 blb pch_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xp3 bl pch_n blb vdd sg13_lv_pmos w=0.5u l=0.13u
* sense-amplifier input gates, 1 um2 each
xn1 vdd bl vdd vss sg13_lv_nmos w=2u l=0.5u
xn2 vdd blb vdd vss sg13_lv_nmos w=2u l=0.5u
.ends bl_end
xe0 BL0 BLB0 pch_n vdd 0 bl_end
xe1 BL1 BLB1 pch_n vdd 0 bl_end
xe2 BL2 BLB2 pch_n vdd 0 bl_end
xe3 BL3 BLB3 pch_n vdd 0 bl_end
xe4 BL4 BLB4 pch_n vdd 0 bl_end
xe5 BL5 BLB5 pch_n vdd 0 bl_end
xe6 BL6 BLB6 pch_n vdd 0 bl_end
xe7 BL7 BLB7 pch_n vdd 0 bl_end
xe8 BL8 BLB8 pch_n vdd 0 bl_end
xe9 BL9 BLB9 pch_n vdd 0 bl_end
xe10 BL10 BLB10 pch_n vdd 0 bl_end
xe11 BL11 BLB11 pch_n vdd 0 bl_end
xe12 BL12 BLB12 pch_n vdd 0 bl_end
xe13 BL13 BLB13 pch_n vdd 0 bl_end
xe14 BL14 BLB14 pch_n vdd 0 bl_end
xe15 BL15 BLB15 pch_n vdd 0 bl_end
* --- single-cell figures ---
* read current: Q=0 side, BL held at VDD
vddr vddr 0 {vdd}
vblr blr 0 {vdd}
vblbr blbr 0 {vdd}
xrc blr blbr vddr vddr 0 fp_cell age_qb=0.05
* static read stability: both bitlines held at VDD through kit PMOS, WL high for the whole run
vdds vdds 0 {vdd}
xs1 bls 0 vdds vdds sg13_lv_pmos w=1u l=0.13u
xs2 blbs 0 vdds vdds sg13_lv_pmos w=1u l=0.13u
xsc bls blbs wls vdds 0 fp_cell age_qb=0.05
vwls wls0 0 pwl(0 0 0.5n 0 0.55n {vdd})
xwls wls wls0 vdds 0 sg13g2_buf_1
* leakage: standby, WL low, bitlines at VDD; all of it returns through vssl
vddl vddl 0 {vdd}
vssl vssl 0 0
xlc vddl vddl wll vddl vssl fp_cell
xwll wll vddl vddl 0 sg13g2_inv_1
* write: a fresh cell holding 1 (Q high); a kit NMOS write-driver stand-in (w=1u) pulls BL to VSS,
* a kit PMOS holds BLB at VDD; WL high for 1 ns from 1 ns. t_write: WL 50% to Q and QB crossing.
vddw vddw 0 {vdd}
xwc blw blbw wlw vddw 0 fp_cell
xwd blw wde 0 0 sg13_lv_nmos w=1u l=0.13u
xwp blbw 0 vddw vddw sg13_lv_pmos w=1u l=0.13u
vwde wde0 0 pwl(0 0 0.9n 0 0.95n {vdd} 2.2n {vdd} 2.25n 0)
xwdeb wde wde0 vddw 0 sg13g2_buf_1
vwlw wlw0 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0)
xwlwb wlw wlw0 vddw 0 sg13g2_buf_4
.ic v(xwc.q)={vdd} v(xwc.qb)=0
* the stored checkerboard (cell (R,C) holds 1 when R+C is even)
.ic v(xarr.xr0c0.q)={vdd} v(xarr.xr0c0.qb)=0 v(xarr.xr0c1.q)=0 v(xarr.xr0c1.qb)={vdd} v(xarr.xr0c2.q)={vdd} v(xarr.xr0c2.qb)=0 v(xarr.xr0c3.q)=0 v(xarr.xr0c3.qb)={vdd} v(xarr.xr0c4.q)={vdd} v(xarr.xr0c4.qb)=0 v(xarr.xr0c5.q)=0 v(xarr.xr0c5.qb)={vdd} v(xarr.xr0c6.q)={vdd} v(xarr.xr0c6.qb)=0 v(xarr.xr0c7.q)=0 v(xarr.xr0c7.qb)={vdd} v(xarr.xr0c8.q)={vdd} v(xarr.xr0c8.qb)=0 v(xarr.xr0c9.q)=0 v(xarr.xr0c9.qb)={vdd} v(xarr.xr0c10.q)={vdd} v(xarr.xr0c10.qb)=0 v(xarr.xr0c11.q)=0 v(xarr.xr0c11.qb)={vdd} v(xarr.xr0c12.q)={vdd} v(xarr.xr0c12.qb)=0 v(xarr.xr0c13.q)=0 v(xarr.xr0c13.qb)={vdd} v(xarr.xr0c14.q)={vdd} v(xarr.xr0c14.qb)=0 v(xarr.xr0c15.q)=0 v(xarr.xr0c15.qb)={vdd}
.ic v(xarr.xr1c0.q)=0 v(xarr.xr1c0.qb)={vdd} v(xarr.xr1c1.q)={vdd} v(xarr.xr1c1.qb)=0 v(xarr.xr1c2.q)=0 v(xarr.xr1c2.qb)={vdd} v(xarr.xr1c3.q)={vdd} v(xarr.xr1c3.qb)=0 v(xarr.xr1c4.q)=0 v(xarr.xr1c4.qb)={vdd} v(xarr.xr1c5.q)={vdd} v(xarr.xr1c5.qb)=0 v(xarr.xr1c6.q)=0 v(xarr.xr1c6.qb)={vdd} v(xarr.xr1c7.q)={vdd} v(xarr.xr1c7.qb)=0 v(xarr.xr1c8.q)=0 v(xarr.xr1c8.qb)={vdd} v(xarr.xr1c9.q)={vdd} v(xarr.xr1c9.qb)=0 v(xarr.xr1c10.q)=0 v(xarr.xr1c10.qb)={vdd} v(xarr.xr1c11.q)={vdd} v(xarr.xr1c11.qb)=0 v(xarr.xr1c12.q)=0 v(xarr.xr1c12.qb)={vdd} v(xarr.xr1c13.q)={vdd} v(xarr.xr1c13.qb)=0 v(xarr.xr1c14.q)=0 v(xarr.xr1c14.qb)={vdd} v(xarr.xr1c15.q)={vdd} v(xarr.xr1c15.qb)=0
.ic v(xarr.xr2c0.q)={vdd} v(xarr.xr2c0.qb)=0 v(xarr.xr2c1.q)=0 v(xarr.xr2c1.qb)={vdd} v(xarr.xr2c2.q)={vdd} v(xarr.xr2c2.qb)=0 v(xarr.xr2c3.q)=0 v(xarr.xr2c3.qb)={vdd} v(xarr.xr2c4.q)={vdd} v(xarr.xr2c4.qb)=0 v(xarr.xr2c5.q)=0 v(xarr.xr2c5.qb)={vdd} v(xarr.xr2c6.q)={vdd} v(xarr.xr2c6.qb)=0 v(xarr.xr2c7.q)=0 v(xarr.xr2c7.qb)={vdd} v(xarr.xr2c8.q)={vdd} v(xarr.xr2c8.qb)=0 v(xarr.xr2c9.q)=0 v(xarr.xr2c9.qb)={vdd} v(xarr.xr2c10.q)={vdd} v(xarr.xr2c10.qb)=0 v(xarr.xr2c11.q)=0 v(xarr.xr2c11.qb)={vdd} v(xarr.xr2c12.q)={vdd} v(xarr.xr2c12.qb)=0 v(xarr.xr2c13.q)=0 v(xarr.xr2c13.qb)={vdd} v(xarr.xr2c14.q)={vdd} v(xarr.xr2c14.qb)=0 v(xarr.xr2c15.q)=0 v(xarr.xr2c15.qb)={vdd}
.ic v(xarr.xr3c0.q)=0 v(xarr.xr3c0.qb)={vdd} v(xarr.xr3c1.q)={vdd} v(xarr.xr3c1.qb)=0 v(xarr.xr3c2.q)=0 v(xarr.xr3c2.qb)={vdd} v(xarr.xr3c3.q)={vdd} v(xarr.xr3c3.qb)=0 v(xarr.xr3c4.q)=0 v(xarr.xr3c4.qb)={vdd} v(xarr.xr3c5.q)={vdd} v(xarr.xr3c5.qb)=0 v(xarr.xr3c6.q)=0 v(xarr.xr3c6.qb)={vdd} v(xarr.xr3c7.q)={vdd} v(xarr.xr3c7.qb)=0 v(xarr.xr3c8.q)=0 v(xarr.xr3c8.qb)={vdd} v(xarr.xr3c9.q)={vdd} v(xarr.xr3c9.qb)=0 v(xarr.xr3c10.q)=0 v(xarr.xr3c10.qb)={vdd} v(xarr.xr3c11.q)={vdd} v(xarr.xr3c11.qb)=0 v(xarr.xr3c12.q)=0 v(xarr.xr3c12.qb)={vdd} v(xarr.xr3c13.q)={vdd} v(xarr.xr3c13.qb)=0 v(xarr.xr3c14.q)=0 v(xarr.xr3c14.qb)={vdd} v(xarr.xr3c15.q)={vdd} v(xarr.xr3c15.qb)=0
.ic v(xarr.xr4c0.q)={vdd} v(xarr.xr4c0.qb)=0 v(xarr.xr4c1.q)=0 v(xarr.xr4c1.qb)={vdd} v(xarr.xr4c2.q)={vdd} v(xarr.xr4c2.qb)=0 v(xarr.xr4c3.q)=0 v(xarr.xr4c3.qb)={vdd} v(xarr.xr4c4.q)={vdd} v(xarr.xr4c4.qb)=0 v(xarr.xr4c5.q)=0 v(xarr.xr4c5.qb)={vdd} v(xarr.xr4c6.q)={vdd} v(xarr.xr4c6.qb)=0 v(xarr.xr4c7.q)=0 v(xarr.xr4c7.qb)={vdd} v(xarr.xr4c8.q)={vdd} v(xarr.xr4c8.qb)=0 v(xarr.xr4c9.q)=0 v(xarr.xr4c9.qb)={vdd} v(xarr.xr4c10.q)={vdd} v(xarr.xr4c10.qb)=0 v(xarr.xr4c11.q)=0 v(xarr.xr4c11.qb)={vdd} v(xarr.xr4c12.q)={vdd} v(xarr.xr4c12.qb)=0 v(xarr.xr4c13.q)=0 v(xarr.xr4c13.qb)={vdd} v(xarr.xr4c14.q)={vdd} v(xarr.xr4c14.qb)=0 v(xarr.xr4c15.q)=0 v(xarr.xr4c15.qb)={vdd}
.ic v(xarr.xr5c0.q)=0 v(xarr.xr5c0.qb)={vdd} v(xarr.xr5c1.q)={vdd} v(xarr.xr5c1.qb)=0 v(xarr.xr5c2.q)=0 v(xarr.xr5c2.qb)={vdd} v(xarr.xr5c3.q)={vdd} v(xarr.xr5c3.qb)=0 v(xarr.xr5c4.q)=0 v(xarr.xr5c4.qb)={vdd} v(xarr.xr5c5.q)={vdd} v(xarr.xr5c5.qb)=0 v(xarr.xr5c6.q)=0 v(xarr.xr5c6.qb)={vdd} v(xarr.xr5c7.q)={vdd} v(xarr.xr5c7.qb)=0 v(xarr.xr5c8.q)=0 v(xarr.xr5c8.qb)={vdd} v(xarr.xr5c9.q)={vdd} v(xarr.xr5c9.qb)=0 v(xarr.xr5c10.q)=0 v(xarr.xr5c10.qb)={vdd} v(xarr.xr5c11.q)={vdd} v(xarr.xr5c11.qb)=0 v(xarr.xr5c12.q)=0 v(xarr.xr5c12.qb)={vdd} v(xarr.xr5c13.q)={vdd} v(xarr.xr5c13.qb)=0 v(xarr.xr5c14.q)=0 v(xarr.xr5c14.qb)={vdd} v(xarr.xr5c15.q)={vdd} v(xarr.xr5c15.qb)=0
.ic v(xarr.xr6c0.q)={vdd} v(xarr.xr6c0.qb)=0 v(xarr.xr6c1.q)=0 v(xarr.xr6c1.qb)={vdd} v(xarr.xr6c2.q)={vdd} v(xarr.xr6c2.qb)=0 v(xarr.xr6c3.q)=0 v(xarr.xr6c3.qb)={vdd} v(xarr.xr6c4.q)={vdd} v(xarr.xr6c4.qb)=0 v(xarr.xr6c5.q)=0 v(xarr.xr6c5.qb)={vdd} v(xarr.xr6c6.q)={vdd} v(xarr.xr6c6.qb)=0 v(xarr.xr6c7.q)=0 v(xarr.xr6c7.qb)={vdd} v(xarr.xr6c8.q)={vdd} v(xarr.xr6c8.qb)=0 v(xarr.xr6c9.q)=0 v(xarr.xr6c9.qb)={vdd} v(xarr.xr6c10.q)={vdd} v(xarr.xr6c10.qb)=0 v(xarr.xr6c11.q)=0 v(xarr.xr6c11.qb)={vdd} v(xarr.xr6c12.q)={vdd} v(xarr.xr6c12.qb)=0 v(xarr.xr6c13.q)=0 v(xarr.xr6c13.qb)={vdd} v(xarr.xr6c14.q)={vdd} v(xarr.xr6c14.qb)=0 v(xarr.xr6c15.q)=0 v(xarr.xr6c15.qb)={vdd}
.ic v(xarr.xr7c0.q)=0 v(xarr.xr7c0.qb)={vdd} v(xarr.xr7c1.q)={vdd} v(xarr.xr7c1.qb)=0 v(xarr.xr7c2.q)=0 v(xarr.xr7c2.qb)={vdd} v(xarr.xr7c3.q)={vdd} v(xarr.xr7c3.qb)=0 v(xarr.xr7c4.q)=0 v(xarr.xr7c4.qb)={vdd} v(xarr.xr7c5.q)={vdd} v(xarr.xr7c5.qb)=0 v(xarr.xr7c6.q)=0 v(xarr.xr7c6.qb)={vdd} v(xarr.xr7c7.q)={vdd} v(xarr.xr7c7.qb)=0 v(xarr.xr7c8.q)=0 v(xarr.xr7c8.qb)={vdd} v(xarr.xr7c9.q)={vdd} v(xarr.xr7c9.qb)=0 v(xarr.xr7c10.q)=0 v(xarr.xr7c10.qb)={vdd} v(xarr.xr7c11.q)={vdd} v(xarr.xr7c11.qb)=0 v(xarr.xr7c12.q)=0 v(xarr.xr7c12.qb)={vdd} v(xarr.xr7c13.q)={vdd} v(xarr.xr7c13.qb)=0 v(xarr.xr7c14.q)=0 v(xarr.xr7c14.qb)={vdd} v(xarr.xr7c15.q)={vdd} v(xarr.xr7c15.qb)=0
.ic v(xarr.xr8c0.q)={vdd} v(xarr.xr8c0.qb)=0 v(xarr.xr8c1.q)=0 v(xarr.xr8c1.qb)={vdd} v(xarr.xr8c2.q)={vdd} v(xarr.xr8c2.qb)=0 v(xarr.xr8c3.q)=0 v(xarr.xr8c3.qb)={vdd} v(xarr.xr8c4.q)={vdd} v(xarr.xr8c4.qb)=0 v(xarr.xr8c5.q)=0 v(xarr.xr8c5.qb)={vdd} v(xarr.xr8c6.q)={vdd} v(xarr.xr8c6.qb)=0 v(xarr.xr8c7.q)=0 v(xarr.xr8c7.qb)={vdd} v(xarr.xr8c8.q)={vdd} v(xarr.xr8c8.qb)=0 v(xarr.xr8c9.q)=0 v(xarr.xr8c9.qb)={vdd} v(xarr.xr8c10.q)={vdd} v(xarr.xr8c10.qb)=0 v(xarr.xr8c11.q)=0 v(xarr.xr8c11.qb)={vdd} v(xarr.xr8c12.q)={vdd} v(xarr.xr8c12.qb)=0 v(xarr.xr8c13.q)=0 v(xarr.xr8c13.qb)={vdd} v(xarr.xr8c14.q)={vdd} v(xarr.xr8c14.qb)=0 v(xarr.xr8c15.q)=0 v(xarr.xr8c15.qb)={vdd}
.ic v(xarr.xr9c0.q)=0 v(xarr.xr9c0.qb)={vdd} v(xarr.xr9c1.q)={vdd} v(xarr.xr9c1.qb)=0 v(xarr.xr9c2.q)=0 v(xarr.xr9c2.qb)={vdd} v(xarr.xr9c3.q)={vdd} v(xarr.xr9c3.qb)=0 v(xarr.xr9c4.q)=0 v(xarr.xr9c4.qb)={vdd} v(xarr.xr9c5.q)={vdd} v(xarr.xr9c5.qb)=0 v(xarr.xr9c6.q)=0 v(xarr.xr9c6.qb)={vdd} v(xarr.xr9c7.q)={vdd} v(xarr.xr9c7.qb)=0 v(xarr.xr9c8.q)=0 v(xarr.xr9c8.qb)={vdd} v(xarr.xr9c9.q)={vdd} v(xarr.xr9c9.qb)=0 v(xarr.xr9c10.q)=0 v(xarr.xr9c10.qb)={vdd} v(xarr.xr9c11.q)={vdd} v(xarr.xr9c11.qb)=0 v(xarr.xr9c12.q)=0 v(xarr.xr9c12.qb)={vdd} v(xarr.xr9c13.q)={vdd} v(xarr.xr9c13.qb)=0 v(xarr.xr9c14.q)=0 v(xarr.xr9c14.qb)={vdd} v(xarr.xr9c15.q)={vdd} v(xarr.xr9c15.qb)=0
.ic v(xarr.xr10c0.q)={vdd} v(xarr.xr10c0.qb)=0 v(xarr.xr10c1.q)=0 v(xarr.xr10c1.qb)={vdd} v(xarr.xr10c2.q)={vdd} v(xarr.xr10c2.qb)=0 v(xarr.xr10c3.q)=0 v(xarr.xr10c3.qb)={vdd} v(xarr.xr10c4.q)={vdd} v(xarr.xr10c4.qb)=0 v(xarr.xr10c5.q)=0 v(xarr.xr10c5.qb)={vdd} v(xarr.xr10c6.q)={vdd} v(xarr.xr10c6.qb)=0 v(xarr.xr10c7.q)=0 v(xarr.xr10c7.qb)={vdd} v(xarr.xr10c8.q)={vdd} v(xarr.xr10c8.qb)=0 v(xarr.xr10c9.q)=0 v(xarr.xr10c9.qb)={vdd} v(xarr.xr10c10.q)={vdd} v(xarr.xr10c10.qb)=0 v(xarr.xr10c11.q)=0 v(xarr.xr10c11.qb)={vdd} v(xarr.xr10c12.q)={vdd} v(xarr.xr10c12.qb)=0 v(xarr.xr10c13.q)=0 v(xarr.xr10c13.qb)={vdd} v(xarr.xr10c14.q)={vdd} v(xarr.xr10c14.qb)=0 v(xarr.xr10c15.q)=0 v(xarr.xr10c15.qb)={vdd}
.ic v(xarr.xr11c0.q)=0 v(xarr.xr11c0.qb)={vdd} v(xarr.xr11c1.q)={vdd} v(xarr.xr11c1.qb)=0 v(xarr.xr11c2.q)=0 v(xarr.xr11c2.qb)={vdd} v(xarr.xr11c3.q)={vdd} v(xarr.xr11c3.qb)=0 v(xarr.xr11c4.q)=0 v(xarr.xr11c4.qb)={vdd} v(xarr.xr11c5.q)={vdd} v(xarr.xr11c5.qb)=0 v(xarr.xr11c6.q)=0 v(xarr.xr11c6.qb)={vdd} v(xarr.xr11c7.q)={vdd} v(xarr.xr11c7.qb)=0 v(xarr.xr11c8.q)=0 v(xarr.xr11c8.qb)={vdd} v(xarr.xr11c9.q)={vdd} v(xarr.xr11c9.qb)=0 v(xarr.xr11c10.q)=0 v(xarr.xr11c10.qb)={vdd} v(xarr.xr11c11.q)={vdd} v(xarr.xr11c11.qb)=0 v(xarr.xr11c12.q)=0 v(xarr.xr11c12.qb)={vdd} v(xarr.xr11c13.q)={vdd} v(xarr.xr11c13.qb)=0 v(xarr.xr11c14.q)=0 v(xarr.xr11c14.qb)={vdd} v(xarr.xr11c15.q)={vdd} v(xarr.xr11c15.qb)=0
.ic v(xarr.xr12c0.q)={vdd} v(xarr.xr12c0.qb)=0 v(xarr.xr12c1.q)=0 v(xarr.xr12c1.qb)={vdd} v(xarr.xr12c2.q)={vdd} v(xarr.xr12c2.qb)=0 v(xarr.xr12c3.q)=0 v(xarr.xr12c3.qb)={vdd} v(xarr.xr12c4.q)={vdd} v(xarr.xr12c4.qb)=0 v(xarr.xr12c5.q)=0 v(xarr.xr12c5.qb)={vdd} v(xarr.xr12c6.q)={vdd} v(xarr.xr12c6.qb)=0 v(xarr.xr12c7.q)=0 v(xarr.xr12c7.qb)={vdd} v(xarr.xr12c8.q)={vdd} v(xarr.xr12c8.qb)=0 v(xarr.xr12c9.q)=0 v(xarr.xr12c9.qb)={vdd} v(xarr.xr12c10.q)={vdd} v(xarr.xr12c10.qb)=0 v(xarr.xr12c11.q)=0 v(xarr.xr12c11.qb)={vdd} v(xarr.xr12c12.q)={vdd} v(xarr.xr12c12.qb)=0 v(xarr.xr12c13.q)=0 v(xarr.xr12c13.qb)={vdd} v(xarr.xr12c14.q)={vdd} v(xarr.xr12c14.qb)=0 v(xarr.xr12c15.q)=0 v(xarr.xr12c15.qb)={vdd}
.ic v(xarr.xr13c0.q)=0 v(xarr.xr13c0.qb)={vdd} v(xarr.xr13c1.q)={vdd} v(xarr.xr13c1.qb)=0 v(xarr.xr13c2.q)=0 v(xarr.xr13c2.qb)={vdd} v(xarr.xr13c3.q)={vdd} v(xarr.xr13c3.qb)=0 v(xarr.xr13c4.q)=0 v(xarr.xr13c4.qb)={vdd} v(xarr.xr13c5.q)={vdd} v(xarr.xr13c5.qb)=0 v(xarr.xr13c6.q)=0 v(xarr.xr13c6.qb)={vdd} v(xarr.xr13c7.q)={vdd} v(xarr.xr13c7.qb)=0 v(xarr.xr13c8.q)=0 v(xarr.xr13c8.qb)={vdd} v(xarr.xr13c9.q)={vdd} v(xarr.xr13c9.qb)=0 v(xarr.xr13c10.q)=0 v(xarr.xr13c10.qb)={vdd} v(xarr.xr13c11.q)={vdd} v(xarr.xr13c11.qb)=0 v(xarr.xr13c12.q)=0 v(xarr.xr13c12.qb)={vdd} v(xarr.xr13c13.q)={vdd} v(xarr.xr13c13.qb)=0 v(xarr.xr13c14.q)=0 v(xarr.xr13c14.qb)={vdd} v(xarr.xr13c15.q)={vdd} v(xarr.xr13c15.qb)=0
.ic v(xarr.xr14c0.q)={vdd} v(xarr.xr14c0.qb)=0 v(xarr.xr14c1.q)=0 v(xarr.xr14c1.qb)={vdd} v(xarr.xr14c2.q)={vdd} v(xarr.xr14c2.qb)=0 v(xarr.xr14c3.q)=0 v(xarr.xr14c3.qb)={vdd} v(xarr.xr14c4.q)={vdd} v(xarr.xr14c4.qb)=0 v(xarr.xr14c5.q)=0 v(xarr.xr14c5.qb)={vdd} v(xarr.xr14c6.q)={vdd} v(xarr.xr14c6.qb)=0 v(xarr.xr14c7.q)=0 v(xarr.xr14c7.qb)={vdd} v(xarr.xr14c8.q)={vdd} v(xarr.xr14c8.qb)=0 v(xarr.xr14c9.q)=0 v(xarr.xr14c9.qb)={vdd} v(xarr.xr14c10.q)={vdd} v(xarr.xr14c10.qb)=0 v(xarr.xr14c11.q)=0 v(xarr.xr14c11.qb)={vdd} v(xarr.xr14c12.q)={vdd} v(xarr.xr14c12.qb)=0 v(xarr.xr14c13.q)=0 v(xarr.xr14c13.qb)={vdd} v(xarr.xr14c14.q)={vdd} v(xarr.xr14c14.qb)=0 v(xarr.xr14c15.q)=0 v(xarr.xr14c15.qb)={vdd}
.ic v(xarr.xr15c0.q)=0 v(xarr.xr15c0.qb)={vdd} v(xarr.xr15c1.q)={vdd} v(xarr.xr15c1.qb)=0 v(xarr.xr15c2.q)=0 v(xarr.xr15c2.qb)={vdd} v(xarr.xr15c3.q)={vdd} v(xarr.xr15c3.qb)=0 v(xarr.xr15c4.q)=0 v(xarr.xr15c4.qb)={vdd} v(xarr.xr15c5.q)={vdd} v(xarr.xr15c5.qb)=0 v(xarr.xr15c6.q)=0 v(xarr.xr15c6.qb)={vdd} v(xarr.xr15c7.q)={vdd} v(xarr.xr15c7.qb)=0 v(xarr.xr15c8.q)=0 v(xarr.xr15c8.qb)={vdd} v(xarr.xr15c9.q)={vdd} v(xarr.xr15c9.qb)=0 v(xarr.xr15c10.q)=0 v(xarr.xr15c10.qb)={vdd} v(xarr.xr15c11.q)={vdd} v(xarr.xr15c11.qb)=0 v(xarr.xr15c12.q)=0 v(xarr.xr15c12.qb)={vdd} v(xarr.xr15c13.q)={vdd} v(xarr.xr15c13.qb)=0 v(xarr.xr15c14.q)=0 v(xarr.xr15c14.qb)={vdd} v(xarr.xr15c15.q)={vdd} v(xarr.xr15c15.qb)=0
.ic v(xrc.q)=0 v(xrc.qb)={vdd} v(xsc.q)=0 v(xsc.qb)={vdd} v(xlc.q)={vdd} v(xlc.qb)=0
.save v(vdd) v(wlw) v(xwc.q) v(xwc.qb) v(WL0) v(BL0) v(BLB0) v(BL1) v(BLB1) v(xarr.wl0_15) i(vblr) i(vssl) v(xsc.q) v(xsc.qb)
+ v(xarr.xr0c0.q) v(xarr.xr0c1.q) v(xarr.xr0c2.q) v(xarr.xr0c3.q) v(xarr.xr0c4.q) v(xarr.xr0c5.q)
+ v(xarr.xr0c6.q) v(xarr.xr0c7.q) v(xarr.xr0c8.q) v(xarr.xr0c9.q) v(xarr.xr0c10.q) v(xarr.xr0c11.q)
+ v(xarr.xr0c12.q) v(xarr.xr0c13.q) v(xarr.xr0c14.q) v(xarr.xr0c15.q) v(xarr.xr1c0.q) v(xarr.xr1c1.q)
.tran 20p 20n
.control
set num_threads=1
run
let vsup = v(vdd)[0]
let half = vsup/2
meas tran t_wl when v(WL0)=half rise=1
meas tran t_wl2 when v(WL0)=half rise=2
meas tran wl_rise trig v(WL0) val=0.1*vsup rise=1 targ v(WL0) val=0.9*vsup rise=1
meas tran wl_far_lag trig v(WL0) val=half rise=1 targ v(xarr.wl0_15) val=half rise=1
let t100 = t_wl + 100p
let t200 = t_wl + 200p
let t400 = t_wl + 400p
* column 0 reads 1 (BLB falls), column 1 reads 0 (BL falls): signed by the expected bit
meas tran bl0_100 find v(BL0) at=t100
meas tran blb0_100 find v(BLB0) at=t100
meas tran bl0_200 find v(BL0) at=t200
meas tran blb0_200 find v(BLB0) at=t200
meas tran bl0_400 find v(BL0) at=t400
meas tran blb0_400 find v(BLB0) at=t400
meas tran bl1_200 find v(BL1) at=t200
meas tran blb1_200 find v(BLB1) at=t200
let dv100 = (bl0_100 - blb0_100)*1000
let dv200 = (bl0_200 - blb0_200)*1000
let dv400 = (bl0_400 - blb0_400)*1000
let dv200_c1 = (blb1_200 - bl1_200)*1000
* slew of the discharging line between 100 and 400 ps of WL, mV/ps
let slew = (blb0_100 - blb0_400)*1000/300
let wl_rise_ps = wl_rise*1e12
echo "wl_rise_ps = $&wl_rise_ps"
let wl_far_ps = wl_far_lag*1e12
echo "wl_far_lag_ps = $&wl_far_ps"
echo "dv100_mv = $&dv100"
echo "dv200_mv = $&dv200"
echo "dv400_mv = $&dv400"
echo "dv200_col1_mv = $&dv200_c1"
echo "bl_slew_mv_per_ps = $&slew"
meas tran iread avg i(vblr) from=2n to=3n
let iread_ua = -iread*1e6
echo "iread_ua = $&iread_ua"
meas tran ileak avg i(vssl) from=15n to=20n
let ileak_na = ileak*1e9
echo "ileak_na = $&ileak_na"
meas tran qs_end find v(xsc.q) at=19.9n
let sflip = 0
if qs_end > half
  let sflip = 1
end
echo "static_flip = $&sflip"
meas tran tw_wl when v(wlw)=half rise=1
meas tran tw_x when v(xwc.q)=v(xwc.qb) fall=1
let t_write_ps = (tw_x - tw_wl)*1e12
echo "t_write_ps = $&t_write_ps"
meas tran qw_end find v(xwc.q) at=5n
let write_ok = 0
if qw_end < half
  let write_ok = 1
end
echo "write_ok = $&write_ok"
* row 0 after the 10 ns hold (at 19 ns, precharge off since 5.5 ns); expected 0x5555 (even columns 1)
let flips = 0
let c = 0
while c < 16
  let qv = v(xarr.xr0c{$&c}.q)
  meas tran qend find qv at=19n
  if c % 2 = 0
    if qend < half
      let flips = flips + 1
    end
  else
    if qend > half
      let flips = flips + 1
    end
  end
  let c = c + 1
end
echo "flips = $&flips"
meas tran q1max max v(xarr.xr0c1.q) from=6n to=16n
let q1max_mv = q1max*1000
echo "q1_max_hold_mv = $&q1max_mv"
.endc
.end
