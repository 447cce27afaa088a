fp_colslice input-referred offset: bisection on the frozen bitline differential
* ----------------------------------------------------------------------------------------------------
* offset.sp: column slice input offset
* ----------------------------------------------------------------------------------------------------
* Figure: vos_mv, signed: BL must exceed BLB by vos_mv for Q=1. One value per run (one mismatch sample).
* Each trial is one transient: the bitlines are set from level sources through kit PMOS pass devices
* (a real source impedance, ~3 kOhm); the pass devices turn off 0.4 ns before SAE rises, so the
* StrongARM sees floating bitlines and their kickback as in the array. The higher line sits at VDD (the
* precharged level), the other at VDD - |vd|. SAE and the pass-device gate come through kit buffers
* (~100 ps edges). Q is read 2.1 ns after SAE rises. At ss a trial within about 0.3 mV of the trip
* point has not always finished by then (the StrongARM decides late, the SR latch and Q follow later
* still), and Q may still show the state that the latch held before the trial: the search is run from
* both states (below).
* Bitline load a side: the array's column 0 as spice/fp_array.spice builds it, 16 fp_cell with WL at
* 0 holding the checkerboard (even rows store 1, Q high, odd rows 0; in each the pull-up whose gate
* holds 0 aged by 50 mV, DR-7), so 8 ones and 8 zeros on each line, and the column's wire, 16 pitches
* of 0.42 fF (6.72 fF a line). The wire is lumped at the slice: its 15 segments of 4.8 ohm (72 ohm)
* under ~10 fF delay the far cells by under 1 ps against the ~100 ps SAE edge, and the cells' leakage
* (nA) drops under 1 uV across them. The slice adds its own junctions, its 47 fF MIM and the pair's
* gates. Q drives a kit flop's D input and 10 fF.
* Search: 10 halvings of [-64, 64] mV, resolution 0.125 mV; a result of +-64 mV means out of range.
* 1 TOhm from every node to ground: with mismatch sample 39 at ss every trial's first time point failed
* ('timestep too small' at the SAE buffer), 1 pA at most a node
.option rshunt=1e12
* The cell's netlist for signoff/colslice.toml, whose library holds the slices only; under
* signoff/fatpulse.toml signoff puts its own copy of fp_cell in its place.
.include ../build/xschem/fp_cell.spice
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
* array column 0, row r in xc<r> (fp_array's xr<r>c0 and its aging)
xc0 bl blb 0 vdd 0 fp_cell age_q=0.05
xc1 bl blb 0 vdd 0 fp_cell age_qb=0.05
xc2 bl blb 0 vdd 0 fp_cell age_q=0.05
xc3 bl blb 0 vdd 0 fp_cell age_qb=0.05
xc4 bl blb 0 vdd 0 fp_cell age_q=0.05
xc5 bl blb 0 vdd 0 fp_cell age_qb=0.05
xc6 bl blb 0 vdd 0 fp_cell age_q=0.05
xc7 bl blb 0 vdd 0 fp_cell age_qb=0.05
xc8 bl blb 0 vdd 0 fp_cell age_q=0.05
xc9 bl blb 0 vdd 0 fp_cell age_qb=0.05
xc10 bl blb 0 vdd 0 fp_cell age_q=0.05
xc11 bl blb 0 vdd 0 fp_cell age_qb=0.05
xc12 bl blb 0 vdd 0 fp_cell age_q=0.05
xc13 bl blb 0 vdd 0 fp_cell age_qb=0.05
xc14 bl blb 0 vdd 0 fp_cell age_q=0.05
xc15 bl blb 0 vdd 0 fp_cell age_qb=0.05
xcw1 bl 0 cparasitic c=6.72f
xcw2 blb 0 cparasitic c=6.72f
xdut bl blb pch_n wde d sae q vdd 0 fp_colslice
xff qff 0 q vdd vdd 0 sg13g2_dfrbpq_1
xcq q 0 cparasitic c=10f
* Operating point of each trial. The latches are given their states with .ic, which holds those nodes
* through the trial's operating point and releases them at t = 0; left to the operating point they came
* out as its iterations fell, and one trial of sample 30 at ss failed gmin and source stepping and took
* ngspice's transient op (tool notes). States:
* - cells: the checkerboard above (WL is low all run; they only leak onto the lines);
* - SR latch: Q = qprev (ql = qprev, qb its inverse) before every trial, one whole search with
*   qprev = 0 and one with qprev = 1; vos_mv is their mean. The state does not steer the StrongARM
*   (SN and RN agreed to 10 uV between the two in sample 2 at ss), but a trial still unresolved when Q
*   is read returns the old state: from Q = 0 it reads as BLB winning and raises the result, from
*   Q = 1 it lowers it. The two searches differed by 0.125-0.25 mV in all 50 samples at ss, and in 1
*   and 5 of 50 at tt and ff (doc/notes.md);
* - bench flop: CLK low, so its master follows Q and its slave holds, and its state is not seen on
*   Q: the slave at 1 (net5 high, qff high). With the slave at 0 its PMOS xp13 has all four terminals
*   at VDD (the CI logs' singular matrices name that device's noise node), and the first iterations
*   gave NaN in 7 of the 150 searches from Q = 0 (tt, ss and ff), which the slave at 1 cleared.
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)={vdd} v(xc2.qb)=0
.ic v(xc3.q)=0 v(xc3.qb)={vdd} v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd}
.ic v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)={vdd} v(xc8.qb)=0
.ic v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)={vdd} v(xc14.qb)=0
.ic v(xc15.q)=0 v(xc15.qb)={vdd}
.param qprev=0
.ic v(xdut.ql)={qprev*vdd} v(xdut.qb)={(1-qprev)*vdd}
.ic v(xff.net5)={vdd} v(xff.net2)=0
* The other nodes start from the state that SAE, D, WDE and CLK low and the latch's state set (a first
* guess only, released after the first iterations; the operating point is one state all the same): from
* all-zero guesses the first iterations of every operating point gave NaN (reported at the SAE
* buffer's inner node), and without the flop's and Q's guesses 6 of 300 searches (tt, ss and ff, 50
* samples each, both previous Q) did not converge; either way ngspice went to gmin stepping.
.nodeset v(sae)=0 v(xbsae.net1)={vdd} v(set_n)=0 v(xbset.net1)={vdd}
.nodeset v(xdut.x)={vdd} v(xdut.y)={vdd} v(xdut.sn)={vdd} v(xdut.rn)={vdd}
.nodeset v(xdut.si)=0 v(xdut.ri)=0 v(xdut.sb)={vdd} v(xdut.rb)={vdd}
.nodeset v(xdut.db)={vdd} v(xdut.wdeb)={vdd} v(q)={qprev*vdd}
.nodeset v(xff.clkneg)={vdd} v(xff.clkpos)=0 v(xff.db)={(1-qprev)*vdd} v(xff.net6)={(1-qprev)*vdd}
.nodeset v(xff.net4)={qprev*vdd} v(xff.net3)={vdd} v(xff.net1)=0 v(qff)={vdd}
.control
set num_threads=1
* the supply from its source: no operating point outside the trials
let vs = @vdd[dc]
set vsv = "$&vs"
* one search from each state of the SR latch before the trial (qprev, .ic above); reset keeps the
* sample's mismatch
foreach qp 0 1
  alterparam qprev = $qp
  reset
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
  let vosp = 1000*($lo + $hi)/2
  if $qp eq 0
    set vos0 = "$&vosp"
  else
    set vos1 = "$&vosp"
  end
end
let vos = ($vos0 + $vos1)/2
echo "vos_mv from previous Q 0 and 1: $vos0 and $vos1"
echo "vos_mv = $&vos"
.endc
.end
