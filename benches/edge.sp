Channel edge bench of the downconversion mixer
.include ../cells/downmix.sp

.param hi = 1
.include drive.inc

* Channel in MHz, with LO1 at 0.8 times it and RF 10 MHz above it
* LO2 follows LO1 as a quarter of it, with the edges and overlaps of drive.inc.
* signoff sets the channel by name, so it is used bare once.
.param channel = 2405
.param fchannel = {channel}
.param flo1 = {0.8e6 * fchannel}
.param frf = {1e6 * fchannel + 10meg}

.control
set num_threads=1
* Settle 50 ns, then record a 1 us window
* At 2405 MHz, LO2 is 481 MHz, so the window must be 1 us to hold whole
* periods of every tone and LO. 2480 MHz would need only 500 ns.
tran 5p 1.05u 0 10p
let rf_p = v(rfp)
let rf_n = v(rfn)
let bb_ip = v(bbip)
let bb_in = v(bbin)
let bb_qp = v(bbqp)
let bb_qn = v(bbqn)

* Write the sources' own frequencies and the window with the waves
let rf_sine = @vrfp[sin]
let lo1_pulse = @vlo1p[pulse]
let lo2_pulse = @vlo2ip[pulse]
let f_rf = 0 * time + rf_sine[2]
let f_lo1 = 0 * time + 1 / lo1_pulse[6]
let f_lo2 = 0 * time + 1 / lo2_pulse[6]
let window = 0 * time + 1u
write edge.raw rf_p rf_n bb_ip bb_in bb_qp bb_qn f_rf f_lo1 f_lo2 window
.endc
.end
