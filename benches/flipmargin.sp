fatpulse flipmargin: aged replica cell with its RWL held, read-flip margin against aging and supply
* ----------------------------------------------------------------------------------------------------
* flipmargin.sp: replica cell read-flip margin, RWL held
* ----------------------------------------------------------------------------------------------------
* repflip.sp with bench parameters, set by signoff sim --at. shift replaces the aging source Vage_qb
* of the four active cells (the product's 0.05 V) by alter before the run; the circuit files keep
* theirs. held=0 releases the precharge with the wordline, as in a read, so RBL floats. held=1 keeps
* the precharge on and ties RBL to VDD through 1 Ohm, the worst disturb: the slice's own precharge
* alone lets RBL sag to about 0.47 V at fs. trap=1 integrates with trap on Sparse 1.3 in place of gear
* on KLU, to confirm a flip with a second method and solver. tstop is the run's end: the far-end RWL
* rises within 1 ns at the specification's supplies and only after microseconds near 0.2 V.
.include ../spice/fp_replica.spice
.include ../spice/fp_rowdec.spice
.param shift=0.05 held=0 trap=0 tstop=105n
.csparam shift={shift}
.csparam trap={trap}
.csparam tstop={tstop}

* Supply, ties
vdd VDD 0 {vdd}
xhi HI VDD 0 sg13g2_tiehi
xlo LO VDD 0 sg13g2_tielo

* Stimulus through 1 kOhm and kit buffers
vwlen wlens 0 pwl(0 0 5n 0 5.1n {vdd})
rwlen wlens wlenr 1k
xwlen WLEN wlenr VDD 0 sg13g2_buf_2
vpch pchs 0 pwl(0 0 4.9n 0 5n {vdd*(1-held)})
rpch pchs pchr 1k
xpch PCH_N pchr VDD 0 sg13g2_buf_4

* Replica path, RWL0 selected, array blocked
xrd LO LO LO LO LO WLEN HI LO LO LO HI
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 DWL DWLF VDD 0 fp_rowdec
xrep RWL0 RWL1 RWL2 RWL3 RBL RBLB VDD 0 fp_replica
xsr RBL RBLB PCH_N LO LO LO REPQ VDD 0 fp_repslice

* Held bitline fixture: 1 Ohm when held, 1 TOhm (at most 1 pA) when floating
vhold holdref 0 {vdd}
rhold holdref RBL {1 + (1 - held)*1e12}

.ic v(xrep.xa0.q)=0 v(xrep.xa0.qb)={vdd} v(xrep.xa1.q)=0 v(xrep.xa1.qb)={vdd}
.ic v(xrep.xa2.q)=0 v(xrep.xa2.qb)={vdd} v(xrep.xa3.q)=0 v(xrep.xa3.qb)={vdd}

* Window: RWL0 held from 5 ns to tstop; print step tstop/105 (1 ns at the default)
.tran {tstop/105} {tstop}
.control
set num_threads=1
alter @v.xrep.xa0.vage_qb[dc] = shift
alter @v.xrep.xa1.vage_qb[dc] = shift
alter @v.xrep.xa2.vage_qb[dc] = shift
alter @v.xrep.xa3.vage_qb[dc] = shift
let age = @v.xrep.xa0.vage_qb[dc]
if trap > 0.5
  option method=trap
  option sparse
end
save v(VDD) v(PCH_N) v(RWL0) v(xrep.rwlf0) v(RBL) v(xrep.xa0.q) v(xrep.xa0.qb) v(xrep.xa1.q) v(xrep.xa1.qb)
run
meas tran vsup find v(VDD) at=1n
let vh = vsup / 2
let v90 = vsup * 0.9
let tend = tstop
echo "SAMPLE vdd $&vsup"

* Far-end RWL: its rise through VDD/2 starts the window; one that never reaches 90 % of VDD is no read
let trwl = -1
let t90 = -1
meas tran trwl when v(xrep.rwlf0)=$&vh rise=1
meas tran t90 when v(xrep.rwlf0)=$&v90 rise=1
if t90 > 0
  meas tran q0 find v(xrep.xa0.q) at=4.5n
  meas tran qb0 find v(xrep.xa0.qb) at=4.5n
  meas tran q1 find v(xrep.xa0.q) at=$&tend
  meas tran qb1 find v(xrep.xa0.qb) at=$&tend
  meas tran rwlmin min v(xrep.rwlf0) from=$&t90 to=$&tend
  let window = tend - trwl
  echo "SAMPLE flipcell $&q0 $&qb0 $&q1 $&qb1 $&rwlmin"
  let tcross = -1
  meas tran tcross when v(xrep.xa0.q)=v(xrep.xa0.qb) from=$&trwl
  if tcross > 0
    let tflip = tcross - trwl
    echo "SAMPLE flip $&trwl $&window $&tflip"
  else
    echo "SAMPLE flip $&trwl $&window NONE"
  end

* Margin: least QB - Q, peak Q and least RBL over the window, PCH_N and unselected cell 1 at its end
  let split = v(xrep.xa0.qb) - v(xrep.xa0.q)
  meas tran dmin min split from=$&trwl to=$&tend
  meas tran qpeak max v(xrep.xa0.q) from=$&trwl to=$&tend
  meas tran rblmin min v(RBL) from=$&trwl to=$&tend
  meas tran pchend find v(PCH_N) at=$&tend
  meas tran hq find v(xrep.xa1.q) at=$&tend
  meas tran hqb find v(xrep.xa1.qb) at=$&tend
  echo "SAMPLE fmargin $&age $&trap $&pchend $&dmin $&qpeak $&rblmin $&hq $&hqb"
else
  echo "SAMPLE norise $&age $&trap"
end

* Wall time since ngspice started: totalcputime prints it as "Total elapsed time" (elapsed prints nothing)
rusage totalcputime
.endc
.end
