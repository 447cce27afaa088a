fatpulse cellstab: static read stability of the aged fp_cell, as a wordline-overdrive margin (DC)
* ----------------------------------------------------------------------------------------------------
* cellstab.sp: read stability of the aged cell
* ----------------------------------------------------------------------------------------------------
* The cell holds 0 on the BL side (Q low) with the pull-up driving QB aged (age_qb=0.05), as the
* replica cells do. Both bitlines are clamped at VDD (the worst case of a read: no bitline droop), and
* the wordline is swept from 0 up to 2.2 V. wl_flip_v is the wordline voltage at which the cell flips
* (Q crosses VDD/2); read_margin_mv = (wl_flip_v - VDD) in mV: positive means the cell does not flip
* at all with its wordline held at VDD, whatever the pulse width. 2.2 V is printed when none flips.
* With --samples, mean - 3 sigma of read_margin_mv > 0 says the aged 3-sigma cell never flips.
* The bitline and wordline sources are fixtures of this DC bench.
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0
xc bl blb wl vdd 0 fp_cell age_qb=0.05
.nodeset v(xc.q)=0 v(xc.qb)={vdd}
.dc vwl 0 2.2 2m
.control
set num_threads=1
run
let vsup = v(vdd)[0]
let half = vsup/2
let qmax = vecmax(v(xc.q))
let wl_flip = 2.2
if qmax > half
  meas dc wlf when v(xc.q)=half rise=1
  let wl_flip = wlf
end
let margin = (wl_flip - vsup)*1000
echo "wl_flip_v = $&wl_flip"
echo "read_margin_mv = $&margin"
.endc
.end
