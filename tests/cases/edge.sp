* Known signals for the channel edge measurement

* Run length, window and frequencies
.param tstop = 250n
.param window = 200n
.param f_rf = 2.415g
.param f_lo1 = 1.92g
.param f_lo2 = 480meg
.param f_bb = {f_rf - f_lo1 - f_lo2}

* Tones
.param rf_amp = 0.02
.param i_amp = 0.2
.param q_amp = 0.2
.param q_phase = -90

* RF pins and baseband outputs
vrfp rfp 0 sin(0.8 {rf_amp / 2} {f_rf})
vrfn rfn 0 sin(0.8 {rf_amp / 2} {f_rf} 0 0 180)
vbbip bbip 0 sin(0.5 {i_amp / 2} {f_bb})
vbbin bbin 0 sin(0.5 {i_amp / 2} {f_bb} 0 0 180)
vbbqp bbqp 0 sin(0.5 {q_amp / 2} {f_bb} 0 0 {q_phase})
vbbqn bbqn 0 sin(0.5 {q_amp / 2} {f_bb} 0 0 {q_phase + 180})

* LOs, read back for their periods only
vlo1 lo1 0 pulse(0 1 0 10p 10p {0.5 / f_lo1 - 10p} {1 / f_lo1})
vlo2 lo2 0 pulse(0 1 0 10p 10p {0.5 / f_lo2 - 10p} {1 / f_lo2})
vwindow win 0 {window}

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
let rf_sine = @vrfp[sin]
let lo1_pulse = @vlo1[pulse]
let lo2_pulse = @vlo2[pulse]
let f_rf = 0 * time + rf_sine[2]
let f_lo1 = 0 * time + 1 / lo1_pulse[6]
let f_lo2 = 0 * time + 1 / lo2_pulse[6]
let window = v(win)
write out.raw time rf_p rf_n bb_ip bb_in bb_qp bb_qn f_rf f_lo1 f_lo2 window
.endc

.end
