IF pole bench of the downconversion mixer
.include ../cells/downmix.sp

.param hi = 1
.include drive.inc

.control
set num_threads=1
* Hold the LOs in their t = 0 state, so the quad and the LO2 pairs pass
* the signal straight through and the IF nodes can be swept in AC.
save v(xdut.ifp) v(xdut.ifn) v(rfp) v(rfn) v(xdut.xcore.bgp) v(xdut.xcore.bgn)
op
ac dec 40 10meg 3g
let if_gain = db((v(xdut.ifp) - v(xdut.ifn)) / (v(rfp) - v(rfn)))
meas ac if_gain_10meg find if_gain at=10meg
meas ac if_gain_490meg find if_gain at=490meg
let if_loss = if_gain - if_gain_10meg
meas ac pole_hz when if_loss=-3
let if_loss_490_db = if_gain_490meg - if_gain_10meg
let if_pole_ghz = pole_hz / 1e9

* Compare the bypass gates' swing with the IF node's
let gate_ratio = mag((v(xdut.xcore.bgp) - v(xdut.xcore.bgn)) / (v(xdut.ifp) - v(xdut.ifn)))
meas ac gate_ratio_490meg find gate_ratio at=490meg
let bypass_gate_pct = 100 * gate_ratio_490meg
print if_loss_490_db if_pole_ghz bypass_gate_pct
.endc
.end
