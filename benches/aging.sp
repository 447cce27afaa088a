fatpulse aging: DR-7 check of the aging model in fp_cell (DC)
* ----------------------------------------------------------------------------------------------------
* aging.sp: aging model check of fp_cell
* ----------------------------------------------------------------------------------------------------
* Two fp_cell instances, fresh (xf) and aged (xa, age_q=0.05). In each, the storage node Q is held at 0
* and the node QB is swept; with BL at 0 as well, the pull-down and the access device on the Q side
* have no drain-source voltage, so the current into the Q clamp is the pull-up driving Q alone
* (source VDD, drain Q, gate QB through Vage_q): a saturation transfer curve at |Vds| = VDD.
* Threshold by constant current: |Id| = 100 nA x W/L = 37.5 nA for w=0.15u l=0.40u, referred to the
* node that drives the gate in the circuit (QB): |Vth| = VDD - V(QB) at that current.
* aging.dvth_mv = aged |Vth| - fresh |Vth| (positive: the aged pull-up is weaker).
* aging.vth_aged_mv and aging.vth_fresh_mv are the devices' own thresholds: under --samples each
* varies with its own mismatch draw, which the aging source leaves untouched.
* The clamps on Q and QB are measurement fixtures of this DC bench, on the cells' internal nets.
vdd vdd 0 {vdd}
* one sweep drives QB of both cells
vsw sw 0 0
* fresh cell
xf blf blbf wlf vdd 0 fp_cell
vblf blf 0 0
vwlf wlf 0 0
vblbf blbf 0 0
vqf xf.q 0 0
vqbf xf.qb sw 0
* aged cell: the pull-up driving Q carries the aging source
xa bla blba wla vdd 0 fp_cell age_q=0.05 age_qb=0
vbla bla 0 0
vwla wla 0 0
vblba blba 0 0
vqa xa.q 0 0
vqba xa.qb sw 0
.dc vsw 0 {vdd} 0.5m
.control
set num_threads=1
run
let iq_f = abs(i(vqf))
let iq_a = abs(i(vqa))
* 100 nA x W/L of the pull-up (w=0.15u l=0.40u)
meas dc qbc_fresh when iq_f=37.5e-9 fall=1
meas dc qbc_aged when iq_a=37.5e-9 fall=1
let vsup = v(vdd)[0]
let vth_fresh = (vsup - qbc_fresh)*1000
let vth_aged = (vsup - qbc_aged)*1000
let dvth = vth_aged - vth_fresh
echo "vth_fresh_mv = $&vth_fresh"
echo "vth_aged_mv = $&vth_aged"
echo "dvth_mv = $&dvth"
.endc
.end
