Two-tone bench of the downconversion mixer
.include ../cells/downmix.sp

.param hi = 1
.include drive.inc
.param arf2 = {arf}

.control
set num_threads=1

* Run both tones at the drive's -40 dBm each
tran 5p 150n 0 10p
let src_p = v(srcp)
let src_n = v(srcn)
let bb_ip = v(bbip)
let bb_in = v(bbin)
let bb_qp = v(bbqp)
let bb_qn = v(bbqn)
write twotone.raw src_p src_n bb_ip bb_in bb_qp bb_qn
.endc
.end
