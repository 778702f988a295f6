Two-tone input sweep of the downconversion mixer
.include ../cells/downmix.sp

.param hi = 1
.include drive.inc
.param arf2 = {arf}

.control
set num_threads=1

* Run -50 dBm per tone
alterparam prf = -50
reset
tran 5p 150n 0 10p
let src_p = v(srcp)
let src_n = v(srcn)
let bb_ip = v(bbip)
let bb_in = v(bbin)
let bb_qp = v(bbqp)
let bb_qn = v(bbqn)
write sweep_50.raw src_p src_n bb_ip bb_in bb_qp bb_qn

* Run -45 dBm per tone
alterparam prf = -45
reset
tran 5p 150n 0 10p
let src_p = v(srcp)
let src_n = v(srcn)
let bb_ip = v(bbip)
let bb_in = v(bbin)
let bb_qp = v(bbqp)
let bb_qn = v(bbqn)
write sweep_45.raw src_p src_n bb_ip bb_in bb_qp bb_qn

* Run -40 dBm per tone
alterparam prf = -40
reset
tran 5p 150n 0 10p
let src_p = v(srcp)
let src_n = v(srcn)
let bb_ip = v(bbip)
let bb_in = v(bbin)
let bb_qp = v(bbqp)
let bb_qn = v(bbqn)
write sweep_40.raw src_p src_n bb_ip bb_in bb_qp bb_qn

* Run -35 dBm per tone
alterparam prf = -35
reset
tran 5p 150n 0 10p
let src_p = v(srcp)
let src_n = v(srcn)
let bb_ip = v(bbip)
let bb_in = v(bbin)
let bb_qp = v(bbqp)
let bb_qn = v(bbqn)
write sweep_35.raw src_p src_n bb_ip bb_in bb_qp bb_qn

* Run -30 dBm per tone
alterparam prf = -30
reset
tran 5p 150n 0 10p
let src_p = v(srcp)
let src_n = v(srcn)
let bb_ip = v(bbip)
let bb_in = v(bbin)
let bb_qp = v(bbqp)
let bb_qn = v(bbqn)
write sweep_30.raw src_p src_n bb_ip bb_in bb_qp bb_qn

* Run -25 dBm per tone
alterparam prf = -25
reset
tran 5p 150n 0 10p
let src_p = v(srcp)
let src_n = v(srcn)
let bb_ip = v(bbip)
let bb_in = v(bbin)
let bb_qp = v(bbqp)
let bb_qn = v(bbqn)
write sweep_25.raw src_p src_n bb_ip bb_in bb_qp bb_qn
.endc
.end
