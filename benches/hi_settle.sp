Range settling bench of the downconversion mixer
.include ../cells/downmix.sp

.param hi = 1
.include drive.inc
.include tolerance.inc
.param t_flip = 50n

.save i(vlo1p) i(vlo1n) i(vlo2ip) i(vlo2in) i(vlo2qp) i(vlo2qn)
.save v(hi)

.control
set num_threads=1
* Settle 50 ns in the range hi, flip to the other and run 100 ns more
tran 5p 150n 0 10p
let bb_ip = v(bbip)
let bb_in = v(bbin)
let bb_qp = v(bbqp)
let bb_qn = v(bbqn)
let hi_v = v(hi)
let vdd_v = v(vdd)
* Current into each LO pin, for the charge that a driver must give it
let i_lo1p = -i(vlo1p)
let i_lo1n = -i(vlo1n)
let i_lo2ip = -i(vlo2ip)
let i_lo2in = -i(vlo2in)
let i_lo2qp = -i(vlo2qp)
let i_lo2qn = -i(vlo2qn)
write hi_settle.raw bb_ip bb_in bb_qp bb_qn hi_v vdd_v i_lo1p i_lo1n i_lo2ip i_lo2in i_lo2qp i_lo2qn
.endc
.end
