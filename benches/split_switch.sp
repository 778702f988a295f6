LO2 switch IM3 behind ideal finger currents

* ideal fingers
* Each finger carries iif of DC and two IF tones that follow the RF source's
* level, so the switches and loads are the only nonlinear parts.
.subckt fingers lo2ip lo2in lo2qp lo2qn bbip bbin bbqp bbqn vdd
ifdp vdd fp {iif}
ifdn vdd fn {iif}
if1p vdd fp sin(0 {kx*2*arf} 490meg 0 0 0)
if2p vdd fp sin(0 {kx*2*arf2} 510meg 0 0 0)
if1n vdd fn sin(0 {kx*2*arf} 490meg 0 0 180)
if2n vdd fn sin(0 {kx*2*arf2} 510meg 0 0 180)
cxp fp 0 {cx}
cxn fn 0 {cx}
xspi bbip lo2ip fp fp sg13_lv_pmos w={wsw} l=0.13u ng={ngsw}
xspq bbqn lo2qn fp fp sg13_lv_pmos w={wsw} l=0.13u ng={ngsw}
xspib bbin lo2in fp fp sg13_lv_pmos w={wsw} l=0.13u ng={ngsw}
xspqb bbqp lo2qp fp fp sg13_lv_pmos w={wsw} l=0.13u ng={ngsw}
xsni bbin lo2ip fn fn sg13_lv_pmos w={wsw} l=0.13u ng={ngsw}
xsnq bbqp lo2qn fn fn sg13_lv_pmos w={wsw} l=0.13u ng={ngsw}
xsnib bbip lo2in fn fn sg13_lv_pmos w={wsw} l=0.13u ng={ngsw}
xsnqb bbqn lo2qp fn fn sg13_lv_pmos w={wsw} l=0.13u ng={ngsw}
.ends fingers

.subckt downmix vdd vss rfp rfn lo1p lo1n lo2ip lo2in lo2qp lo2qn hi iref bbip bbin bbqp bbqn
rbp rfp vss 10k
rbn rfn vss 10k
rgp gdp vss 1k
rgn gdn vss 1k
xcore lo2ip lo2in lo2qp lo2qn bbip bbin bbqp bbqn vdd fingers
xbias iref vbias vsink vdd vdd vcm vdd vss bias
xload bbip bbin bbqp bbqn vsink vss load
.ends downmix

.param hi = 1
.param iif = 0.91m
.param kx = 10m
.param cx = 0
.param wsw = 40u
.param ngsw = 10
.include drive.inc
.param arf2 = {arf}

.control
set num_threads=1

* Run the lower level
alterparam prf = -45
reset
tran 5p 150n 0 10p
let src_p = v(srcp)
let src_n = v(srcn)
let bb_ip = v(bbip)
let bb_in = v(bbin)
let bb_qp = v(bbqp)
let bb_qn = v(bbqn)
write twotone_low.raw src_p src_n bb_ip bb_in bb_qp bb_qn

* Run 5 dB higher
alterparam prf = -40
reset
tran 5p 150n 0 10p
let src_p = v(srcp)
let src_n = v(srcn)
let bb_ip = v(bbip)
let bb_in = v(bbin)
let bb_qp = v(bbqp)
let bb_qn = v(bbqn)
write twotone_high.raw src_p src_n bb_ip bb_in bb_qp bb_qn
.endc
.end
