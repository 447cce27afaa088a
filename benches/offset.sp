fp_colslice input-referred offset: bisection on the frozen bitline differential
* ----------------------------------------------------------------------------------------------------
* offset.sp: column slice input offset
* ----------------------------------------------------------------------------------------------------
* Figure: vos_mv, signed: BL must exceed BLB by vos_mv for Q=1. One value per run (one mismatch sample).
* Each trial is one transient: the bitlines are set from level sources through kit PMOS pass devices
* (a real source impedance, ~3 kOhm); the pass devices turn off 0.4 ns before SAE rises, so the
* StrongARM sees floating bitlines and their kickback as in the array. The higher line sits at VDD (the
* precharged level), the other at VDD - |vd|. SAE and the pass-device gate come through kit buffers
* (~100 ps edges). Q is read 2.1 ns after SAE rises: a decision at 0.1 mV has settled by then at ss.
* Bitline load a side (stand-in until fp_array exists): 16 access-device drains (sg13_lv_nmos
* 0.3u/0.13u, WL low, 8 storing 1 and 8 storing 0) and 8 fF of BL wire (16 rows of ~2.5 um plus
* ~10 um to the slice, Metal2 at ~0.16 fF/um with its neighbours); the slice adds its own junctions and
* the pair's gates (~17 fF a line in all). Q drives a kit flop's D input and 10 fF.
* Search: 10 halvings of [-64, 64] mV, resolution 0.125 mV; a result of +-64 mV means out of range.
* 1 TOhm from every node to ground: with mismatch sample 39 at ss every trial's first time point failed
* ('timestep too small' at the SAE buffer), 1 pA at most a node
.option rshunt=1e12
vdd vdd 0 {vdd}
vsaes saes 0 pwl 0 0 0.7n 0 0.8n {vdd}
xbsae sae saes vdd 0 sg13g2_buf_2
vsets sets 0 pwl 0 0 0.3n 0 0.4n {vdd}
xbset set_n sets vdd 0 sg13g2_buf_1
vpch pch_n 0 {vdd}
vwde wde 0 0
vdat d 0 0
vbl blsrc 0 {vdd}
vblb blbsrc 0 {vdd}
xsbl bl set_n blsrc vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsblb blb set_n blbsrc vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xa0 bl 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
xa1 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
xa2 blb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
xa3 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
xcw1 bl 0 cparasitic c=8f
xcw2 blb 0 cparasitic c=8f
xdut bl blb pch_n wde d sae q vdd 0 fp_colslice
xff qff 0 q vdd vdd 0 sg13g2_dfrbpq_1
xcq q 0 cparasitic c=10f
.control
set num_threads=1
op
set vsv = "$&v(vdd)"
destroy all
set lo = -0.064
set hi = 0.064
let k = 0
while k < 10
  let vs = $vsv
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  * the higher line at VDD, the lower one |mid| below it
  let vbl = vs
  let vblb = vs
  if mid lt 0
    let vbl = vs + mid
  else
    let vblb = vs - mid
  end
  alter vbl dc = $&vbl
  alter vblb dc = $&vblb
  tran 20p 2.9n
  * Q high: BL won at this differential, so the offset lies below it
  let qv = v(q)[length(v(q))-1]
  if qv gt vs/2
    set hi = $midv
  else
    set lo = $midv
  end
  let k = k + 1
  destroy all
end
let vos = 1000*($lo + $hi)/2
echo "vos_mv = $&vos"
.endc
.end
