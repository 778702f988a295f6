Tone bench of the downconversion mixer
.include ../cells/downmix.sp

.param hi = 1

.include drive.inc

.include replica.inc
.include tolerance.inc

.save v(lo2ip) v(lo2in) v(lo2qp) v(lo2qn)

.control
set num_threads=1
* Settle 50 ns, then record one 100 ns window
tran 5p 150n 0 10p
let src_p = v(srcp)
let src_n = v(srcn)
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
let lo2_ip = v(lo2ip)
let lo2_in = v(lo2in)
let lo2_qp = v(lo2qp)
let lo2_qn = v(lo2qn)
* Spread the replica's threshold over the time axis, so that it is written
* with the waves
let vth_sw = 0 * time + @n.xrep.nsg13_lv_pmos[vth]
write tone.raw src_p src_n rf_p rf_n bb_ip bb_in bb_qp bb_qn vdd_v idd gd_p gd_n f_p f_n lo2_ip lo2_in lo2_qp lo2_qn vth_sw
.endc
.end
