Chain IM3 behind the pair's capacitance with a linear transconductance

* pair biased but silent, with a linear transconductance beside it
* The pair keeps its DC, its drain capacitance and its tank, its gates see
* the bench's source impedance without the signal, and gmx/2 times the pins'
* difference is added at each drain, so the quad, mirror, switches and
* loads are the only nonlinear parts in the signal's path.
.subckt downmix vdd vss rfp rfn lo1p lo1n lo2ip lo2in lo2qp lo2qn hi iref bbip bbin bbqp bbqn
xbias iref vbias vsink ifp ifn vcm vdd vss bias
xgm quietp quietn gdp gdn tail vbias vss gm
xtank tail vss tank
rqp quietp qsp 50
rqn quietn qsn 50
cqp qsp vss 20p
cqn qsn vss 20p
rbp rfp vss 10k
rbn rfn vss 10k
gtp gdp vss rfp rfn {gmx/2}
gtn gdn vss rfn rfp {gmx/2}
xquad gdp gdn lo1p lo1n ifp ifn vss quad
xcore ifp ifn vcm hi lo2ip lo2in lo2qp lo2qn bbip bbin bbqp bbqn vdd vss core
xload bbip bbin bbqp bbqn vsink vss load
.ends downmix

.param hi = 1
.param gmx = 10.7m
.include drive.inc
.param arf2 = {arf}

.control
set num_threads=1

* Run the lower level
alterparam prf = -45
reset
tran 5p 150n 0 10p
let src_p = v(srcp)
let src_n = v(srcn)
let bb_ip = v(bbip)
let bb_in = v(bbin)
let bb_qp = v(bbqp)
let bb_qn = v(bbqn)
write twotone_low.raw src_p src_n bb_ip bb_in bb_qp bb_qn

* Run 5 dB higher
alterparam prf = -40
reset
tran 5p 150n 0 10p
let src_p = v(srcp)
let src_n = v(srcn)
let bb_ip = v(bbip)
let bb_in = v(bbin)
let bb_qp = v(bbqp)
let bb_qn = v(bbqn)
write twotone_high.raw src_p src_n bb_ip bb_in bb_qp bb_qn
.endc
.end
