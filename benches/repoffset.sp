fp_repslice designed offset: bisection on the frozen bitline differential
* ----------------------------------------------------------------------------------------------------
* repoffset.sp: replica slice designed offset
* ----------------------------------------------------------------------------------------------------
* Figure: d_mv = -(input offset): V(BLB) - V(BL) must exceed d_mv for Q=0 (a replica read of 0),
* printed twice, once after a firing that left the SR latch at 1 and once after one that left it at 0.
* Each trial is one transient: a first firing with 300 mV on the chosen side sets the latch, SAE falls
* and the StrongARM resets, then the bitlines settle to the trial's levels from level sources through
* kit PMOS pass devices (~3 kOhm, 11 time constants); the pass devices turn off 0.4 ns before SAE
* rises again, so the StrongARM sees floating bitlines and their kickback as in the array. The higher
* line sits at VDD (the precharged level), the other at VDD - |vd|. SAE and the pass-device gate come
* through kit buffers (~100 ps edges). Q is read 2.1 ns after the second SAE rise.
* Bitline load a side (stand-in until fp_array exists): 16 access-device drains (sg13_lv_nmos
* 0.3u/0.13u, WL low, 8 storing 1 and 8 storing 0) and 8 fF of BL wire (16 rows of ~2.5 um plus
* ~10 um to the slice, Metal2 at ~0.16 fF/um with its neighbours); the slice adds its own junctions and
* the pair's gates. Q drives a kit flop's D input and 10 fF.
* Search: 10 halvings of [-160, 0] mV in BL - BLB, resolution 0.16 mV; 0 or 160 means out of range.
vdd vdd 0 {vdd}
vsaes saes 0 pwl 0 0 0.7n 0 0.8n {vdd} 2.0n {vdd} 2.1n 0 4.7n 0 4.8n {vdd}
xbsae sae saes vdd 0 sg13g2_buf_2
vsets sets 0 pwl 0 0 4.3n 0 4.4n {vdd}
xbset set_n sets vdd 0 sg13g2_buf_1
vpch pch_n 0 {vdd}
vwde wde 0 0
vdat d 0 0
* trial level plus the first firing's 300 mV step on one side
vbl blmid 0 {vdd}
vblb blbmid 0 {vdd}
vpbl blsrc blmid pulse(0 0 0 0.1n 0.1n 2.1n 10n)
vpblb blbsrc blbmid pulse(0 -0.3 0 0.1n 0.1n 2.1n 10n)
xsbl bl set_n blsrc vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsblb blb set_n blbsrc vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xa0 bl 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
xa1 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
xa2 blb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
xa3 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
xcw1 bl 0 cparasitic c=8f
xcw2 blb 0 cparasitic c=8f
xdut bl blb pch_n wde d sae q vdd 0 fp_repslice
xff qff 0 q vdd vdd 0 sg13g2_dfrbpq_1
xcq q 0 cparasitic c=10f
.control
set num_threads=1
op
set vsv = "$&v(vdd)"
destroy all
* previous latch state 1 (BLB stepped down), then 0 (BL stepped down)
foreach prev 1 0
  if $prev eq 1
    alter @vpbl[pulse] = [ 0 0 0 0.1n 0.1n 2.1n 10n ]
    alter @vpblb[pulse] = [ 0 -0.3 0 0.1n 0.1n 2.1n 10n ]
  else
    alter @vpbl[pulse] = [ 0 -0.3 0 0.1n 0.1n 2.1n 10n ]
    alter @vpblb[pulse] = [ 0 0 0 0.1n 0.1n 2.1n 10n ]
  end
  set lo = -0.16
  set hi = 0
  let k = 0
  let wrong = 0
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
    tran 20p 6.9n
    * the first firing must have left the latch in the state asked for
    meas tran qpre find v(q) at=4.7n
    let qok = (qpre gt vs/2) eq $prev
    if qok eq 0
      let wrong = wrong + 1
    end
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
  * a first firing that left the wrong state voids the figure
  let dmv = -1000*($lo + $hi)/2
  if wrong gt 0
    let dmv = 0
  end
  echo "previous Q = $prev, first firings wrong = $&wrong"
  echo "d_mv = $&dmv"
end
.endc
.end
