Start-up bench of the downconversion mixer
.include ../cells/downmix.sp

.param hi = 1
.include drive.inc

.control
set num_threads=1

* Run from the operating point
alterparam vstart = 1
reset
tran 5p 150n 0 10p
let rf_p = v(rfp)
let rf_n = v(rfn)
let bb_ip = v(bbip)
let bb_in = v(bbin)
let bb_qp = v(bbqp)
let bb_qn = v(bbqn)
write startup_op.raw rf_p rf_n bb_ip bb_in bb_qp bb_qn

* Ramp the supply from 0 over 1 us, then settle for 1 us and record
* The bench's 20 pF coupling capacitors charge through the 10 kohm gate-bias
* resistors with a 200 ns time constant, so 50 ns after the ramp left the
* pins' DC 3 mV high and the output DC 8 mV high.
alterparam vstart = 0
reset
tran 5p 2.15u 0 10p
let rf_p = v(rfp)
let rf_n = v(rfn)
let bb_ip = v(bbip)
let bb_in = v(bbin)
let bb_qp = v(bbqp)
let bb_qn = v(bbqn)
write startup_ramp.raw rf_p rf_n bb_ip bb_in bb_qp bb_qn
.endc
.end
