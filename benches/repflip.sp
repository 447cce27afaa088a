fatpulse repflip: aged replica cell with its RWL held high, time to flip
* ----------------------------------------------------------------------------------------------------
* repflip.sp: replica cell flip time, RWL held
* ----------------------------------------------------------------------------------------------------
* WLEN and PCH_N come from sources through kit buffers, RSEL0 and REN from tie cells, so RWL0 rises
* through fp_rowdec's own RWL driver at 5 ns and stays up for the window. The precharge is released
* with it, as in a read, so RBL floats. Active cells start holding 0 on RBL.
.include ../spice/fp_replica.spice
.include ../spice/fp_rowdec.spice

* Supply, ties
vdd VDD 0 {vdd}
xhi HI VDD 0 sg13g2_tiehi
xlo LO VDD 0 sg13g2_tielo

* Stimulus through 1 kOhm and kit buffers
vwlen wlens 0 pwl(0 0 5n 0 5.1n {vdd})
rwlen wlens wlenr 1k
xwlen WLEN wlenr VDD 0 sg13g2_buf_2
vpch pchs 0 pwl(0 0 4.9n 0 5n {vdd})
rpch pchs pchr 1k
xpch PCH_N pchr VDD 0 sg13g2_buf_4

* Replica path, RWL0 selected, array blocked
xrd LO LO LO LO LO WLEN HI LO LO LO HI
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 DWL DWLF VDD 0 fp_rowdec
xrep RWL0 RWL1 RWL2 RWL3 RBL RBLB VDD 0 fp_replica
xsr RBL RBLB PCH_N LO LO LO REPQ VDD 0 fp_repslice

.ic v(xrep.xa0.q)=0 v(xrep.xa0.qb)={vdd} v(xrep.xa1.q)=0 v(xrep.xa1.qb)={vdd}
.ic v(xrep.xa2.q)=0 v(xrep.xa2.qb)={vdd} v(xrep.xa3.q)=0 v(xrep.xa3.qb)={vdd}

* Window: 100 ns of held RWL0, five cycles at 50 MHz
.tran 1n 105n
.control
set num_threads=1
save v(VDD) v(RWL0) v(xrep.rwlf0) v(RBL) v(RBLB) v(xrep.xa0.q) v(xrep.xa0.qb)
run
meas tran vsup find v(VDD) at=1n
let vh = vsup / 2
echo "SAMPLE vdd $&vsup"

* Held read: state before, far-end RWL rise, the nodes' crossing, state at the end
meas tran q0 find v(xrep.xa0.q) at=4.5n
meas tran qb0 find v(xrep.xa0.qb) at=4.5n
let trwl = -1
meas tran trwl when v(xrep.rwlf0)=$&vh rise=1
let tend = 105e-9
meas tran q1 find v(xrep.xa0.q) at=$&tend
meas tran qb1 find v(xrep.xa0.qb) at=$&tend
meas tran rwlmin min v(xrep.rwlf0) from=10n to=105n
let window = tend - trwl
echo "SAMPLE flipcell $&q0 $&qb0 $&q1 $&qb1 $&rwlmin"
let tcross = -1
meas tran tcross when v(xrep.xa0.q)=v(xrep.xa0.qb) from=5n
if tcross > 0
  let tflip = tcross - trwl
  echo "SAMPLE flip $&trwl $&window $&tflip"
else
  echo "SAMPLE flip $&trwl $&window NONE"
end
.endc
.end
