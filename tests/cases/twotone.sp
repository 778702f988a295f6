* Known two-tone signals for the measurement script

* Run length
.param tstop = 150n

* Source tones at 2.41 and 2.43 GHz, open-circuit differential amplitudes
.param src_amp1 = 8.944e-3
.param src_amp2 = 8.944e-3

* I + jQ ahead of the output pole: tones at +10 and +30 MHz, products at
* -10 and +50 MHz
.param tone1 = 0.2
.param tone2 = 0.2
.param im3_low = 2e-4
.param im3_high = 5e-5
.param im3_phase = 40
.param pole = 40meg
.param i_cm = 0.5
.param q_cm = 0.55
.param i_offset = 0
.param q_offset = 0

* LO2 phases, each low for 5 ns of a 20 ns period, with their own low levels
.param supply = 1.2
.param lo2_ip_low = 0
.param lo2_qn_low = 0
.param lo2_in_low = 0
.param lo2_qp_low = 0
.param vth = -0.4

* Sink saturation voltage, and traps before the window that must not count:
* a rise of the saturation voltage and a dip on bbip
.param vdsat = 0.1
.param vdsat_early = 0
.param dip_early = 0

* Single-pole response at 10, 30 and 50 MHz
.param gain10 = {1 / sqrt(1 + pwr(10meg / pole, 2))}
.param gain30 = {1 / sqrt(1 + pwr(30meg / pole, 2))}
.param gain50 = {1 / sqrt(1 + pwr(50meg / pole, 2))}
.param lag10 = {atan(10meg / pole)}
.param lag30 = {atan(30meg / pole)}
.param lag50 = {atan(50meg / pole)}
.param w10 = {8 * atan(1) * 10meg}
.param w30 = {8 * atan(1) * 30meg}
.param w50 = {8 * atan(1) * 50meg}
.param phase_im3 = {im3_phase * atan(1) / 45}

* Source, half a side
bsrcp srcp 0 v = {src_amp1 / 2} * sin(2 * pi * 2.41g * time) + {src_amp2 / 2} * sin(2 * pi * 2.43g * time)
bsrcn srcn 0 v = -v(srcp)

* Differential I and Q after the pole
* Each real output passes through the pole on its own, so the -10 MHz
* product takes the 10 MHz gain and lag of each of I and Q.
bi i 0 v = {tone1 * gain10} * cos({w10} * time - {lag10})
+ + {tone2 * gain30} * cos({w30} * time - {lag30})
+ + {im3_low * gain10} * cos({w10} * time + {phase_im3} - {lag10})
+ + {im3_high * gain50} * cos({w50} * time + {phase_im3} - {lag50})
bq q 0 v = {tone1 * gain10} * sin({w10} * time - {lag10})
+ + {tone2 * gain30} * sin({w30} * time - {lag30})
+ - {im3_low * gain10} * sin({w10} * time + {phase_im3} - {lag10})
+ + {im3_high * gain50} * sin({w50} * time + {phase_im3} - {lag50})

* Baseband outputs
bbbip bbip dip v = {i_cm + i_offset / 2} + v(i) / 2
bbbin bbin 0 v = {i_cm - i_offset / 2} - v(i) / 2
bbbqp bbqp 0 v = {q_cm + q_offset / 2} + v(q) / 2
bbbqn bbqn 0 v = {q_cm - q_offset / 2} - v(q) / 2
vdip dip 0 pulse(0 {-dip_early} 20n 1n 1n 5n 1)

* LO2 gates in the order lo2ip, lo2qn, lo2in, lo2qp
vlo2ip lo2ip 0 pulse({supply} {lo2_ip_low} 0 0.1n 0.1n 4.7n 20n)
vlo2qn lo2qn 0 pulse({supply} {lo2_qn_low} 5n 0.1n 0.1n 4.7n 20n)
vlo2in lo2in 0 pulse({supply} {lo2_in_low} 10n 0.1n 0.1n 4.7n 20n)
vlo2qp lo2qp 0 pulse({supply} {lo2_qp_low} 15n 0.1n 0.1n 4.7n 20n)

* Switch threshold and sink saturation voltage
vvth vth 0 {vth}
vvdsat vdsat 0 pulse({vdsat} {vdsat + vdsat_early} 20n 1n 1n 5n 1)

.tran 2p {tstop} 0 2p

.control
set num_threads=1
run

* Bench vectors
let src_p = v(srcp)
let src_n = v(srcn)
let bb_ip = v(bbip)
let bb_in = v(bbin)
let bb_qp = v(bbqp)
let bb_qn = v(bbqn)
let lo2_ip = v(lo2ip)
let lo2_in = v(lo2in)
let lo2_qp = v(lo2qp)
let lo2_qn = v(lo2qn)
let vth_sw = v(vth)
let vdss_sink = v(vdsat)
write out.raw time src_p src_n bb_ip bb_in bb_qp bb_qn lo2_ip lo2_in lo2_qp lo2_qn vth_sw vdss_sink
.endc

.end
