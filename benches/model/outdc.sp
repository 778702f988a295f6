Model block: output DC
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* core in the high range with lo2ip on, so that each finger drives one
* output through one switch as in the mixer, and two loads on each of
* those outputs, because they carry a whole finger here and half of one
* on average in the mixer
xbias iref vbias vsink ifp ifn vcm vdd 0 bias
xcore ifp ifn vcm hi lo2ip lo2in lo2qp lo2qn oip oin oqp oqn vdd 0 core
vsup vdd 0 {vdd}
iref vdd iref 50u
vhi hi 0 {vdd}
vlo2ip lo2ip 0 0
vlo2in lo2in 0 {vdd}
vlo2qp lo2qp 0 {vdd}
vlo2qn lo2qn 0 {vdd}
xload oip oin oqp oqn vsink 0 load
xtwin oip oin tqp tqn vsink 0 load
rbip oip 0 5k
rbin oin 0 5k

* quad with LO1 held, carrying the IF DC
xquad gdp gdn lo1p lo1n ifp ifn 0 quad
igdp gdp 0 {iif}
igdn gdn 0 {iif}
vlo1p lo1p 0 {vdd}
vlo1n lo1n 0 0

.control
set num_threads=1
op
let out_dc = (v(oip) + v(oin)) / 2
print out_dc
.endc
.end
