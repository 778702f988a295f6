* Known signals for the measurement script

* Run length and tones
.param tstop = 150n
.param rf_cm = 0.8
.param rf_amp_p = 0.03
.param rf_amp_n = 0.01
.param src_amp_p = 0.04
.param src_amp_n = 0.02
.param src_phase = -20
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
.param f_p_dc = 0.4
.param f_n_dc = 0.3
.param f_swing = 0.05

* LO2 phases, each low for 5 ns of a 20 ns period
* The overlap is counted at half the supply, and lo2in can be moved late.
.param lo2_ip_low = 0
.param lo2_qn_low = 0
.param lo2_in_low = 0
.param lo2_qp_low = 0
.param lo2_edge = 0.1n
.param lo2_overlap = -0.1n
.param lo2_in_late = 0
.param vth = 0.43

* Ripple at 960 MHz, common to each output pair, and differential on I
* The 480 MHz ripple rides on the Q pair.
.param ripple_i = 0
.param ripple_q = 0
.param ripple_q_phase = 180
.param ripple_i_diff = 0
.param ripple_480 = 0

* Bumps on the outputs and dips on the LO2 gates, off unless a test sets them
.param bump_ip = 0
.param bump_ip_at = 0
.param bump_in = 0
.param bump_in_at = 0
.param bump_qp = 0
.param bump_qp_at = 0
.param bump_qn = 0
.param bump_qn_at = 0
.param dip_in = 0
.param dip_in_at = 0
.param dip_qp = 0
.param dip_qp_at = 0

* Source and RF input, each with unequal halves
vsrcp srcp 0 sin(0 {src_amp_p} 2.41g 0 0 {src_phase})
vsrcn srcn 0 sin(0 {src_amp_n} 2.41g 0 0 {src_phase + 180})
vrfp rfp 0 sin({rf_cm} {rf_amp_p} 2.41g 0 0 0)
vrfn rfn 0 sin({rf_cm} {rf_amp_n} 2.41g 0 0 180)

* Baseband outputs, each with a 2 ns bump
vbbip bbip bumpip sin({i_cm + i_offset / 2} {i_amp / 2} 10meg 0 0 {i_phase})
vbbin bbin bumpin sin({i_cm - i_offset / 2} {i_amp / 2} 10meg 0 0 {i_phase + 180})
vbbqp bbqp bumpqp sin({q_cm + q_offset / 2} {q_amp / 2} 10meg 0 0 {q_phase})
vbbqn bbqn bumpqn sin({q_cm - q_offset / 2} {q_amp / 2} 10meg 0 0 {q_phase + 180})
vbumpip bumpip ripip pulse(0 {bump_ip} {bump_ip_at} 0.1n 0.1n 2n 1)
vbumpin bumpin ripin pulse(0 {bump_in} {bump_in_at} 0.1n 0.1n 2n 1)
vbumpqp bumpqp ripq pulse(0 {bump_qp} {bump_qp_at} 0.1n 0.1n 2n 1)
vbumpqn bumpqn ripq pulse(0 {bump_qn} {bump_qn_at} 0.1n 0.1n 2n 1)

* Output ripple
vripip ripip ripi sin(0 {ripple_i_diff} 960meg)
vripin ripin ripi sin(0 {ripple_i_diff} 960meg 0 0 180)
vripi ripi 0 sin(0 {ripple_i} 960meg)
vripq ripq rip480 sin(0 {ripple_q} 960meg 0 0 {ripple_q_phase})
vrip480 rip480 0 sin(0 {ripple_480} 480meg)

* LO2 gates in the order lo2ip, lo2qn, lo2in, lo2qp, with 3 ns dips on two
vlo2ip lo2ip 0 pulse({supply} {lo2_ip_low} 0 {lo2_edge} {lo2_edge} {5n - lo2_edge + lo2_overlap} 20n)
vlo2qn lo2qn 0 pulse({supply} {lo2_qn_low} 5n {lo2_edge} {lo2_edge} {5n - lo2_edge + lo2_overlap} 20n)
vlo2in lo2in dipin pulse({supply} {lo2_in_low} {10n + lo2_in_late} {lo2_edge} {lo2_edge} {5n - lo2_edge + lo2_overlap} 20n)
vlo2qp lo2qp dipqp pulse({supply} {lo2_qp_low} 15n {lo2_edge} {lo2_edge} {5n - lo2_edge + lo2_overlap} 20n)
vdipin dipin 0 pulse(0 {dip_in} {dip_in_at} 0.1n 0.1n 3n 1)
vdipqp dipqp 0 pulse(0 {dip_qp} {dip_qp_at} 0.1n 0.1n 3n 1)

* Switch threshold
vvth vth 0 {vth}

* Supply and its load
vsup sup 0 {supply}
rsup sup 0 {supply / current}

* Transconductor drains
* The dip on gd_p lies before the window and must not reach the minimum.
vgdp gdp dip sin({gd_p_dc} {gd_swing} 10meg)
vdip dip 0 pulse(0 -0.5 10n 1n 1n 5n 1)
vgdn gdn 0 sin({gd_n_dc} {gd_swing} 10meg 0 0 90)

* Finger drains
* The rise on f_p lies before the window and must not reach the minimum.
vfp fp rise sin({f_p_dc} {f_swing} 10meg)
vrise rise 0 pulse(0 0.5 10n 1n 1n 5n 1)
vfn fn 0 sin({f_n_dc} {f_swing} 10meg 0 0 90)

.tran 2p {tstop} 0 2p

.control
set num_threads=1
run

* Bench vectors
let src_p = v(srcp)
let src_n = v(srcn)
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
let f_p = v(fp)
let f_n = v(fn)
let lo2_ip = v(lo2ip)
let lo2_in = v(lo2in)
let lo2_qp = v(lo2qp)
let lo2_qn = v(lo2qn)
let vth_sw = v(vth)
write out.raw time src_p src_n rf_p rf_n bb_ip bb_in bb_qp bb_qn vdd_v idd gd_p gd_n f_p f_n lo2_ip lo2_in lo2_qp lo2_qn vth_sw
.endc

.end
