* Known signals for the measurement script

* Run length and tones
.param tstop = 150n
.param rf_cm = 0.8
.param rf_amp_p = 0.03
.param rf_amp_n = 0.01
.param i_amp = 0.28
.param q_amp = 0.28
.param i_phase = 0
.param q_phase = -90
.param i_offset = 0
.param q_offset = 0
.param i_cm = 0.6
.param q_cm = 0.7

* Supply
.param supply = 1.2
.param current = 5m

* Drain nodes
.param gd_p_dc = 0.5
.param gd_n_dc = 0.6
.param gd_swing = 0.1
.param f_ip_dc = 0.4
.param f_in_dc = 0.3
.param f_qp_dc = 0.3
.param f_qn_dc = 0.3
.param f_swing = 0.05

* RF input with unequal halves
vrfp rfp 0 sin({rf_cm} {rf_amp_p} 2.41g 0 0 0)
vrfn rfn 0 sin({rf_cm} {rf_amp_n} 2.41g 0 0 180)

* Baseband outputs
vbbip bbip 0 sin({i_cm + i_offset / 2} {i_amp / 2} 10meg 0 0 {i_phase})
vbbin bbin 0 sin({i_cm - i_offset / 2} {i_amp / 2} 10meg 0 0 {i_phase + 180})
vbbqp bbqp 0 sin({q_cm + q_offset / 2} {q_amp / 2} 10meg 0 0 {q_phase})
vbbqn bbqn 0 sin({q_cm - q_offset / 2} {q_amp / 2} 10meg 0 0 {q_phase + 180})

* Supply and its load
vsup sup 0 {supply}
rsup sup 0 {supply / current}

* Transconductor drains
* The dip on gd_p lies before the window and must not reach the minimum.
vgdp gdp dip sin({gd_p_dc} {gd_swing} 10meg)
vdip dip 0 pulse(0 -0.5 10n 1n 1n 5n 1)
vgdn gdn 0 sin({gd_n_dc} {gd_swing} 10meg 0 0 90)

* Finger drains
* The rise on f_ip lies before the window and must not reach the minimum.
vfip fip rise sin({f_ip_dc} {f_swing} 10meg)
vrise rise 0 pulse(0 0.5 10n 1n 1n 5n 1)
vfin fin 0 sin({f_in_dc} {f_swing} 10meg 0 0 90)
vfqp fqp 0 sin({f_qp_dc} {f_swing} 10meg 0 0 180)
vfqn fqn 0 sin({f_qn_dc} {f_swing} 10meg 0 0 270)

.tran 2p {tstop} 0 2p

.control
set num_threads=1
run

* Bench vectors
let rf_p = v(rfp)
let rf_n = v(rfn)
let bb_ip = v(bbip)
let bb_in = v(bbin)
let bb_qp = v(bbqp)
let bb_qn = v(bbqn)
let vdd_v = v(sup)
let idd = -i(vsup)
let gd_p = v(gdp)
let gd_n = v(gdn)
let f_ip = v(fip)
let f_in = v(fin)
let f_qp = v(fqp)
let f_qn = v(fqn)
write out.raw time rf_p rf_n bb_ip bb_in bb_qp bb_qn vdd_v idd gd_p gd_n f_ip f_in f_qp f_qn
.endc

.end
