Load match bench

.param vdd = 1.2
.param iout = 0.46m
.include ../cells/bias.sp

* device under test, each output behind an ammeter
xdut pip pin pqp pqn vsink 0 load
vaip bbip pip 0
vain bbin pin 0
vaqp bbqp pqp 0
vaqn bbqn pqn 0

* sink gate bias as in the mixer
vsup vdd 0 {vdd}
iref vdd iref 50u
vifp ifp 0 {vdd-0.55}
vifn ifn 0 {vdd-0.55}
xbias iref vbias vsink ifp ifn vcm vdd 0 bias

* output DC near the mixer's, and a differential test current on I and on Q
iip 0 bbip dc {iout} ac 1
iin 0 bbin dc {iout} ac 1 180
iqp 0 bbqp dc {iout} ac 1
iqn 0 bbqn dc {iout} ac 1 180

* bench loads
rbip bbip 0 10k
rbin bbin 0 10k
rbqp bbqp 0 10k
rbqn bbqn 0 10k
cbip bbip 0 2p
cbin bbin 0 2p
cbqp bbqp 0 2p
cbqn bbqn 0 2p

.control
set num_threads=1
op
let out_dc_v = (v(bbip) + v(bbin) + v(bbqp) + v(bbqn)) / 4
print out_dc_v

* Take each output's resistance from the real part of its admittance
ac lin 1 10meg 10meg
let r_ip = 1 / real(1 / v(bbip))
let r_in = 1 / real(-1 / v(bbin))
let r_qp = 1 / real(1 / v(bbqp))
let r_qn = 1 / real(-1 / v(bbqn))
let load_iq_db = 20 * log10((r_ip + r_in) / (r_qp + r_qn))
print r_ip r_in r_qp r_qn load_iq_db

* Find one sink's current from a second operating point with the sinks off
* The rsil alone carries the pin current there, which gives its DC resistance.
alter iref dc = 0
op
let r_dc = v(bbip) / i(vaip)
let sink_ma = 1e3 * (op1.i(vaip) - op1.v(bbip) / r_dc)
print sink_ma
.endc
.end
