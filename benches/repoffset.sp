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
* through kit buffers (~100 ps edges). Q is read 2.1 ns after the second SAE rise; a trial close to
* the trip point may not have resolved by then and keep the previous Q (offset.sp), one reason why the
* two D differ (by up to 0.5 mV).
* Bitline load: the replica column itself, spice/fp_replica.spice with its four RWLs at 0: 12 fp_dcell
* holding 0 on BLB (their leakage works against a read of 0), the 4 aged fp_cell holding 0 on BL, the
* column's wire (16 pitches of 0.42 fF and 4.8 ohm a line) and a full row's load on each RWL; the slice
* adds its own junctions, its MIMs and the pair's gates. Q drives a kit flop's D input and 10 fF.
* Search: 10 halvings of [-160, 0] mV in BL - BLB, resolution 0.16 mV; 0 or 160 means out of range.
* 1 TOhm from every node to ground, 1 pA at most a node: without it the operating points at fs went to
* gmin stepping, even from the first guess below.
.option rshunt=1e12
* The leaves' netlists for signoff/colslice.toml, whose library holds the slices only; under
* signoff/fatpulse.toml signoff puts its own copies in their place.
.include ../build/xschem/fp_cell.spice
.include ../build/xschem/fp_dcell.spice
.include ../build/xschem/fp_rowload.spice
.include ../spice/fp_replica.spice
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
xrep 0 0 0 0 bl blb vdd 0 fp_replica
xdut bl blb pch_n wde d sae q vdd 0 fp_repslice
xff qff 0 q vdd vdd 0 sg13g2_dfrbpq_1
xcq q 0 cparasitic c=10f
* Operating point of each trial. The latches are given their states with .ic, which holds those nodes
* through the trial's operating point and releases them at t = 0; left to the operating point they came
* out as its iterations fell (tool notes). States:
* - replica cells xa0..xa3: 0 on BL (q low), as fp_replica holds them; WL is low all run;
* - SR latch: Q = 0 (ql low, qb high) at t = 0; the first firing then sets it to the previous Q asked
*   for (it flips it for previous Q = 1 and confirms it for 0), and qpre checks that it did, so D does
*   not depend on this start;
* - bench flop: CLK low, so its master follows Q and its slave holds, and its state is not seen on
*   Q: the slave at 1 (net5 high, qff high). With the slave at 0 its PMOS xp13 has all four terminals
*   at VDD (the CI logs' singular matrices name that device's noise node), and the first iterations
*   gave NaN in 7 of 150 searches of offset.sp.
.ic v(xrep.xa0.q)=0 v(xrep.xa0.qb)={vdd} v(xrep.xa1.q)=0 v(xrep.xa1.qb)={vdd}
.ic v(xrep.xa2.q)=0 v(xrep.xa2.qb)={vdd} v(xrep.xa3.q)=0 v(xrep.xa3.qb)={vdd}
.ic v(xdut.ql)=0 v(xdut.qb)={vdd}
.ic v(xff.net5)={vdd} v(xff.net2)=0
* The other nodes start from the state that SAE, D, WDE, CLK and Q low set (a first guess only,
* released after the first iterations; the operating point is one state all the same): from all-zero
* guesses the first iterations of every operating point gave NaN (reported at the SAE buffer's inner
* node) and ngspice went to gmin stepping. The flop's and Q's guesses are those that offset.sp needs
* (without them 6 of its 300 searches did not converge).
.nodeset v(sae)=0 v(xbsae.net1)={vdd} v(set_n)=0 v(xbset.net1)={vdd}
.nodeset v(xdut.x)={vdd} v(xdut.y)={vdd} v(xdut.sn)={vdd} v(xdut.rn)={vdd}
.nodeset v(xdut.si)=0 v(xdut.ri)=0 v(xdut.sb)={vdd} v(xdut.rb)={vdd}
.nodeset v(xdut.db)={vdd} v(xdut.wdeb)={vdd} v(q)=0
.nodeset v(xff.clkneg)={vdd} v(xff.clkpos)=0 v(xff.db)={vdd} v(xff.net6)={vdd}
.nodeset v(xff.net4)=0 v(xff.net3)={vdd} v(xff.net1)=0 v(qff)={vdd}
.control
set num_threads=1
* the supply from its source: no operating point outside the trials
let vs = @vdd[dc]
set vsv = "$&vs"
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
