* Known range flip for the measurement script

* Run and flip
.param tstop = 250n
.param flip = 100n
.param supply = 1.2
.param rises = 0

* Wanted tone at 10 MHz of I + jQ, from amp_before to amp_after after the
* flip with time constant tau
.param amp_before = 0.2
.param amp_after = 0.05
.param tau = 5n

* A DC step on I at the flip, decaying with tau_dc, and LO2 ripple on I
.param dc_step = 0
.param tau_dc = 40n
.param ripple = 0

* LO pins: each draws charge_lo1 (or charge_lo2) in a pulse every period
* and gives it back in another
.param charge_lo1 = 120f
.param charge_lo2 = 60f
.param t_lo1 = {1/1.92g}
.param t_lo2 = {4/1.92g}

* Range pin, which a test can flip a second time
.param second_flip = 1
vhi hi 0 pwl(0 {(1-rises)*supply} {flip} {(1-rises)*supply} {flip+0.1n} {rises*supply}
+ {second_flip} {rises*supply} {second_flip+0.1n} {(1-rises)*supply})
vsup sup 0 {supply}

* Amplitude against time, and the tone
bamp amp 0 v = time < {flip} ? {amp_before} : {amp_after} + ({amp_before} - {amp_after}) * exp(-(time - {flip}) / {tau})
bdc dc 0 v = time < {flip} ? 0 : {dc_step} * exp(-(time - {flip}) / {tau_dc})
bbip bbip 0 v = 0.3 + v(amp) / 2 * cos(2 * pi * 10meg * time) + v(dc) / 2 + {ripple} / 2 * cos(2 * pi * 480meg * time)
bbin bbin 0 v = 0.3 - v(amp) / 2 * cos(2 * pi * 10meg * time) - v(dc) / 2 - {ripple} / 2 * cos(2 * pi * 480meg * time)
bbqp bbqp 0 v = 0.3 + v(amp) / 2 * sin(2 * pi * 10meg * time)
bbqn bbqn 0 v = 0.3 - v(amp) / 2 * sin(2 * pi * 10meg * time)

* LO pin currents: a 40 ps flat top and 20 ps edges carry the charge in,
* and the same pulse reversed half a period later takes it out
ilo1p 0 lo1p pulse(0 {charge_lo1/60p} 0 20p 20p 40p {t_lo1})
ilo1pb lo1p 0 pulse(0 {charge_lo1/60p} {t_lo1/2} 20p 20p 40p {t_lo1})
ilo1n 0 lo1n pulse(0 {charge_lo1/60p/2} 0 20p 20p 40p {t_lo1})
ilo2ip 0 lo2ip pulse(0 {charge_lo2/60p} 0 20p 20p 40p {t_lo2})
ilo2ipb lo2ip 0 pulse(0 {charge_lo2/60p} {t_lo2/2} 20p 20p 40p {t_lo2})
ilo2in 0 lo2in pulse(0 {charge_lo2/60p/2} 0 20p 20p 40p {t_lo2})
ilo2qp 0 lo2qp pulse(0 {charge_lo2/60p/2} 0 20p 20p 40p {t_lo2})
ilo2qn 0 lo2qn pulse(0 {charge_lo2/60p/2} 0 20p 20p 40p {t_lo2})
rlo1p lo1p 0 1
rlo1n lo1n 0 1
rlo2ip lo2ip 0 1
rlo2in lo2in 0 1
rlo2qp lo2qp 0 1
rlo2qn lo2qn 0 1

.tran 5p {tstop} 0 5p

.control
set num_threads=1
run

* Bench vectors
let bb_ip = v(bbip)
let bb_in = v(bbin)
let bb_qp = v(bbqp)
let bb_qn = v(bbqn)
let hi_v = v(hi)
let vdd_v = v(sup)
let i_lo1p = v(lo1p)
let i_lo1n = v(lo1n)
let i_lo2ip = v(lo2ip)
let i_lo2in = v(lo2in)
let i_lo2qp = v(lo2qp)
let i_lo2qn = v(lo2qn)
write out.raw time bb_ip bb_in bb_qp bb_qn hi_v vdd_v i_lo1p i_lo1n i_lo2ip i_lo2in i_lo2qp i_lo2qn
.endc

.end
