Mirror and output IM3 behind an ideal transconductor

* linear transconductor in place of the pair
* Each side sinks iif and gmx/2 times the pins' difference, so the quad,
* mirror, switches and loads are the only nonlinear parts.
.subckt downmix vdd vss rfp rfn lo1p lo1n lo2ip lo2in lo2qp lo2qn hi iref bbip bbin bbqp bbqn
xbias iref vbias vsink ifp ifn vcm vdd vss bias
rbp rfp vss 10k
rbn rfn vss 10k
itp gdp vss {iif}
itn gdn vss {iif}
gtp gdp vss rfp rfn {gmx/2}
gtn gdn vss rfn rfp {gmx/2}
cdp gdp vss {cgd}
cdn gdn vss {cgd}
xquad gdp gdn lo1p lo1n ifp ifn vss quad
xcore ifp ifn vcm hi lo2ip lo2in lo2qp lo2qn bbip bbin bbqp bbqn vdd vss core
xload bbip bbin bbqp bbqn vsink vss load
.ends downmix

.param hi = 1
.param iif = 1.14m
.param gmx = 11m
.param cgd = 0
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
