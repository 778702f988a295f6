Current mirror gain bench of the mixer core

.param vdd = 1.2
.param iif = 1.14m
* Each output carries a whole finger's DC here, against half of it in the
* mixer, where every output takes each finger for a quarter period and the
* sinks take part of its DC. 370 ohm puts it at the mixer's output DC at tt.
.param rload = 370

* device under test
xdut ifp ifn vcm hi lo2ip lo2in lo2qp lo2qn oip oin oqp oqn vdd 0 core

* supply, high range, and lo2ip the one phase on
vsup vdd 0 {vdd}
vhi hi 0 {vdd}
vlo2ip lo2ip 0 0
vlo2in lo2in 0 {vdd}
vlo2qp lo2qp 0 {vdd}
vlo2qn lo2qn 0 {vdd}

* IF bias as in the mixer: the quad's DC and the common-mode divider
iifp ifp 0 {iif}
iifn ifn 0 {iif}
rcmp ifp vcm 40k
rcmn ifn vcm 40k
ccm vcm vdd 1p

* differential IF drive of 1 A
iacp 0 ifp dc 0 ac 0.5
iacn 0 ifn dc 0 ac 0.5 180

* baseband loads, each behind an ammeter
vaip oip bbip 0
vain oin bbin 0
vaqp oqp bbqp 0
vaqn oqn bbqn 0
rlip bbip 0 {rload}
rlin bbin 0 {rload}
rlqp bbqp 0 {rload}
rlqn bbqn 0 {rload}
rbip bbip 0 10k
rbin bbin 0 10k
rbqp bbqp 0 10k
rbqn bbqn 0 10k
clip bbip 0 2p
clin bbin 0 2p
clqp bbqp 0 2p
clqn bbqn 0 2p

.control
set num_threads=1
op
ac dec 40 10meg 3g

* Measure the finger's output current over the IF input current
let gain_db = db(i(vaip) - i(vain))
let mirror_gain_db = 1e99
meas ac mirror_gain_db find gain_db at=490meg
if mirror_gain_db > 1e90
  echo "core_ac: mirror_gain_db was not measured"
  quit 1
end
.endc
.end
