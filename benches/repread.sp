fatpulse repread: fp_replica read of active cell xa0 through RWL0, with the row load and 12 leaking dummies
* ----------------------------------------------------------------------------------------------------
* repread.sp: replica column read
* ----------------------------------------------------------------------------------------------------
* RWL0 is driven by a kit buffer (sg13g2_buf_4) from a 50 ps source edge; RWL1..3 are held low by kit
* inverters. RBL/RBLB are precharged and equalized by kit PMOS and loaded with the sense amplifier's
* input-gate stand-in, as in benches/cellread.sp. The active cells hold 0 on RBL (Q low).
* Read: RWL0 high for 2 ns from 1 ns. rdv*_mv: RBLB - RBL (signed by the expected 0) after 100, 200,
* 400 ps of RWL0 (from its 50% rise). Then a 10 ns hold of RWL0 with precharge off: rflips counts
* active cells whose state changed.
.include ../spice/fp_replica.spice
vdd vdd 0 {vdd}
xrep RWL0 RWL1 RWL2 RWL3 RBL RBLB vdd 0 fp_replica
vwl wlin 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0)
xwlb RWL0 wlin vdd 0 sg13g2_buf_4
xwl1 RWL1 vdd vdd 0 sg13g2_inv_1
xwl2 RWL2 vdd vdd 0 sg13g2_inv_1
xwl3 RWL3 vdd vdd 0 sg13g2_inv_1
vpch pchin 0 pwl(0 0 0.5n 0 0.55n {vdd} 4n {vdd} 4.05n 0 5.5n 0 5.55n {vdd})
xpchb pch_n pchin vdd 0 sg13g2_buf_4
xp1 RBL pch_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2 RBLB pch_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xp3 RBL pch_n RBLB vdd sg13_lv_pmos w=0.5u l=0.13u
xn1 vdd RBL vdd 0 sg13_lv_nmos w=2u l=0.5u
xn2 vdd RBLB vdd 0 sg13_lv_nmos w=2u l=0.5u
.ic v(xrep.xa0.q)=0 v(xrep.xa0.qb)={vdd} v(xrep.xa1.q)=0 v(xrep.xa1.qb)={vdd}
.ic v(xrep.xa2.q)=0 v(xrep.xa2.qb)={vdd} v(xrep.xa3.q)=0 v(xrep.xa3.qb)={vdd}
.save v(vdd) v(RWL0) v(xrep.rwlf0) v(RBL) v(RBLB) v(xrep.xa0.q) v(xrep.xa1.q) v(xrep.xa2.q) v(xrep.xa3.q)
.tran 20p 18n
.control
set num_threads=1
run
let vsup = v(vdd)[0]
let half = vsup/2
meas tran t_wl when v(RWL0)=half rise=1
meas tran rwl_rise trig v(RWL0) val=0.1*vsup rise=1 targ v(RWL0) val=0.9*vsup rise=1
meas tran rwl_far trig v(RWL0) val=half rise=1 targ v(xrep.rwlf0) val=half rise=1
let t100 = t_wl + 100p
let t200 = t_wl + 200p
let t400 = t_wl + 400p
meas tran rbl_100 find v(RBL) at=t100
meas tran rblb_100 find v(RBLB) at=t100
meas tran rbl_200 find v(RBL) at=t200
meas tran rblb_200 find v(RBLB) at=t200
meas tran rbl_400 find v(RBL) at=t400
meas tran rblb_400 find v(RBLB) at=t400
let rdv100 = (rblb_100 - rbl_100)*1000
let rdv200 = (rblb_200 - rbl_200)*1000
let rdv400 = (rblb_400 - rbl_400)*1000
let rwl_rise_ps = rwl_rise*1e12
let rwl_far_ps = rwl_far*1e12
echo "rwl_rise_ps = $&rwl_rise_ps"
echo "rwl_far_lag_ps = $&rwl_far_ps"
echo "rdv100_mv = $&rdv100"
echo "rdv200_mv = $&rdv200"
echo "rdv400_mv = $&rdv400"
let rflips = 0
meas tran qa0 find v(xrep.xa0.q) at=17n
meas tran qa1 find v(xrep.xa1.q) at=17n
meas tran qa2 find v(xrep.xa2.q) at=17n
meas tran qa3 find v(xrep.xa3.q) at=17n
if qa0 > half
  let rflips = rflips + 1
end
if qa1 > half
  let rflips = rflips + 1
end
if qa2 > half
  let rflips = rflips + 1
end
if qa3 > half
  let rflips = rflips + 1
end
echo "rflips = $&rflips"
.endc
.end
