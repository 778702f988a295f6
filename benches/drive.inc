* Bench drive and loads

.param vdd = 1.2
.param prf = -40
.param frf = 2.41g
.param flo1 = 1.92g
.param t1 = {1/flo1}
.param t2 = {4*t1}
* open-circuit amplitude per side for prf dBm available from 100 ohm
.param arf = {sqrt(8*100*1e-3*pwr(10, prf/10))/2}

* device under test
xdut vdd 0 rfp rfn lo1p lo1n lo2ip lo2in lo2qp lo2qn hi iref bbip bbin bbqp bbqn downmix

* supply, range and reference
* The supply ramps from vstart times vdd to vdd over the first tramp.
.param vstart = 1
.param tramp = 1u
vsup vdd 0 pwl(0 {vstart*vdd} {tramp} {vdd})
* The range pin flips to the other range at t_flip, with a 100 ps edge
.param t_flip = 1
vhi hi 0 pwl(0 {hi*vdd} {t_flip} {hi*vdd} {t_flip+100p} {(1-hi)*vdd})
iref vdd iref 50u

* RF source, 50 ohm a side, ac-coupled
* The second tone is off unless a deck sets arf2 after this file.
.param frf2 = 2.43g
.param arf2 = 0
vrfp srcp tonep sin(0 {arf} {frf} 0 0 0) ac 0.5
vrfn srcn tonen sin(0 {arf} {frf} 0 0 180) ac 0.5 180
vrf2p tonep 0 sin(0 {arf2} {frf2} 0 0 0)
vrf2n tonen 0 sin(0 {arf2} {frf2} 0 0 180)
rsp srcp cpp 50
rsn srcn cpn 50
csp cpp rfp 20p
csn cpn rfn 20p

* LO1, phases overlapping high by 40 ps
* Each source starts in its state at t = 0, so the operating point has one
* switch of every pair on.
vlo1p l1p 0 pulse(0 {vdd} 0 50p 50p {t1/2-10p} {t1})
vlo1n l1n 0 pulse({vdd} 0 40p 50p 50p {t1/2-90p} {t1})
rlo1p l1p lo1p 50
rlo1n l1n lo1n 50

.include lo2.inc

* baseband loads
cbip bbip 0 2p
cbin bbin 0 2p
cbqp bbqp 0 2p
cbqn bbqn 0 2p
rbip bbip 0 10k
rbin bbin 0 10k
rbqp bbqp 0 10k
rbqn bbqn 0 10k

.save v(srcp) v(srcn) v(rfp) v(rfn) v(bbip) v(bbin) v(bbqp) v(bbqn) v(vdd) i(vsup)
.save v(xdut.gdp) v(xdut.gdn) v(xdut.xcore.fp) v(xdut.xcore.fn)
