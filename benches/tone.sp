Tone bench of the downconversion mixer
.include ../cells/downmix.sp

.param hi = 1

.include drive.inc

.control
set num_threads=1
* Settle 50 ns, then record one 100 ns window
tran 5p 150n 0 10p
let rf_p = v(rfp)
let rf_n = v(rfn)
let bb_ip = v(bbip)
let bb_in = v(bbin)
let bb_qp = v(bbqp)
let bb_qn = v(bbqn)
let vdd_v = v(vdd)
let idd = -i(vsup)
let gd_p = v(xdut.gdp)
let gd_n = v(xdut.gdn)
let f_p = v(xdut.xcore.fp)
let f_n = v(xdut.xcore.fn)
write tone.raw rf_p rf_n bb_ip bb_in bb_qp bb_qn vdd_v idd gd_p gd_n f_p f_n
.endc
.end
