Range step bench of the downconversion mixer
.include ../cells/downmix.sp

.param hi = 1
.include drive.inc
.include tolerance.inc

.control
set num_threads=1

* Run the high range
tran 5p 150n 0 10p
let rf_p = v(rfp)
let rf_n = v(rfn)
let bb_ip = v(bbip)
let bb_in = v(bbin)
write step_high.raw rf_p rf_n bb_ip bb_in

* Switch to the low range and run again
alterparam hi = 0
reset
tran 5p 150n 0 10p
let rf_p = v(rfp)
let rf_n = v(rfn)
let bb_ip = v(bbip)
let bb_in = v(bbin)
write step_low.raw rf_p rf_n bb_ip bb_in
.endc
.end
