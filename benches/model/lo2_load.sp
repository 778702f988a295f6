Model block: LO2 switching pairs into their loads
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param t1 = {1/1.92g}
.param t2 = {4*t1}

* core in the high range with the loads and the bench's own
xbias iref vbias vsink ifp ifn vcm vdd 0 bias
xcore ifp ifn vcm hi lo2ip lo2in lo2qp lo2qn oip oin oqp oqn vdd 0 core
vsup vdd 0 {vdd}
iref vdd iref 50u
vhi hi 0 {vdd}
xload oip oin oqp oqn vsink 0 load
rbip oip 0 10k
rbin oin 0 10k
rbqp oqp 0 10k
rbqn oqn 0 10k
cbip oip 0 2p
cbin oin 0 2p
cbqp oqp 0 2p
cbqn oqn 0 2p

* quad with LO1 held, carrying the IF DC, and an IF tone
xquad gdp gdn lo1p lo1n ifp ifn 0 quad
igdp gdp 0 {iif}
igdn gdn 0 {iif}
vlo1p lo1p 0 {vdd}
vlo1n lo1n 0 0
itonep ifp 0 sin(0 {iac/2} 490meg 0 0 0)
itonen ifn 0 sin(0 {iac/2} 490meg 0 0 180)

* LO2 of the benches, four phases of 25 percent
.include $BENCHES/lo2.inc

.control
set num_threads=1
* Settle the 80 MHz output pole before the window
tran 5p 150n 0 10p
let i_bb = v(oip) - v(oin)
let q_bb = v(oqp) - v(oqn)
write lo2_load.raw i_bb q_bb
.endc
.end
