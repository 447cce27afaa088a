fatpulse cellwrite: write of a fresh fp_cell through a real wordline and a write-driver stand-in
* ----------------------------------------------------------------------------------------------------
* cellwrite.sp: write of a fresh cell
* ----------------------------------------------------------------------------------------------------
* The cell holds 1 (Q high) with no aging (the fresh pull-up is the harder one to overpower). A kit
* NMOS write-driver stand-in (w=1u l=0.13u, enabled by a kit buffer) pulls BL to VSS; a kit PMOS
* (w=1u) holds BLB at VDD. WL is driven high for 1 ns from 1 ns by a kit buffer (sg13g2_buf_4) loaded
* with an fp_rowload, as an array row would load it.
* t_write_ps: WL 50% rise to the crossing of Q and QB; write_ok: 1 if Q is low 3 ns after WL falls.
vdd vdd 0 {vdd}
xwc blw blbw wlw vdd 0 fp_cell
xwl wlw wlwf vdd 0 fp_rowload
xwd blw wde 0 0 sg13_lv_nmos w=1u l=0.13u
xwp blbw 0 vdd vdd sg13_lv_pmos w=1u l=0.13u
vwde wde0 0 pwl(0 0 0.9n 0 0.95n {vdd} 2.2n {vdd} 2.25n 0)
xwdeb wde wde0 vdd 0 sg13g2_buf_1
vwlw wlw0 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0)
xwlwb wlw wlw0 vdd 0 sg13g2_buf_4
.ic v(xwc.q)={vdd} v(xwc.qb)=0
.save v(vdd) v(wlw) v(xwc.q) v(xwc.qb)
.tran 10p 5n
.control
set num_threads=1
run
let vsup = v(vdd)[0]
let half = vsup/2
let qmin = vecmin(v(xwc.q))
let t_write_ps = 5000
if qmin < half
  meas tran tw_wl when v(wlw)=half rise=1
  meas tran tw_x when v(xwc.q)=v(xwc.qb) fall=1
  let t_write_ps = (tw_x - tw_wl)*1e12
end
echo "t_write_ps = $&t_write_ps"
meas tran qw_end find v(xwc.q) at=4.9n
let write_ok = 0
if qw_end < half
  let write_ok = 1
end
echo "write_ok = $&write_ok"
.endc
.end
