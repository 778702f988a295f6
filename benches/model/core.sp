Model block: current mirror and finger node
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.option reltol=1e-6

.param drive = 1
.param cm = 0
.param finger = 0
.param follow = 0
.param offset = 0
.param hold = 0
.param vbase = 0
.param cmhold = 1e12
.param cmdc = 0
.param rfollow = {rhalf}

* core in the high range with lo2ip on, and the common-mode divider
xbias iref vbias vsink ifp ifn vcm vdd 0 bias
rcmhold vcm cmh {cmhold}
vcmhold cmh 0 dc {cmdc}
xcore ifp ifn vcm hi lo2ip lo2in lo2qp lo2qn oip oin oqp oqn vdd 0 core
vsup vdd 0 {vdd}
iref vdd iref 50u
vhi hi 0 {vdd}
vlo2ip lo2ip 0 0
vlo2in lo2in 0 {vdd}
vlo2qp lo2qp 0 {vdd}
vlo2qn lo2qn 0 {vdd}

* quad with LO1 held, carrying the IF DC, and the IF drives
xquad gdp gdn lo1p lo1n ifp ifn 0 quad
igdp gdp 0 {iif}
igdn gdn 0 {iif}
vlo1p lo1p 0 {vdd}
vlo1n lo1n 0 0
idelta ifp dx dc {offset}
vdelta dx ifn 0
iacp 0 ifp dc 0 ac {0.5*drive}
iacn 0 ifn dc 0 ac {0.5*drive} {180*(1-cm)}
ifinger 0 xcore.fp dc 0 ac {finger}

* Load each output with half the mixer's small-signal load, which carries a
* whole finger's DC here against half of it in the mixer. The on outputs
* return to a base voltage that puts them at the mixer's DC (vtarget), and
* the Q outputs, which carry nothing, sit at that DC.
vaip oip bbip 0
vain oin bbin 0
vaqp oqp bbqp 0
vaqn oqn bbqn 0
rlip bbip follow {rfollow} noisy=0
vfollow follow 0 dc {hold} ac {follow}
rlin bbin base {rhalf} noisy=0
rlqp bbqp target {rhalf} noisy=0
rlqn bbqn target {rhalf} noisy=0
vbase base 0 {vbase}
vtarget target 0 {vtarget}
vhalf half 0 {rhalf}
hfp outp 0 vaip 1
hfn outn 0 vain 1

.control
set num_threads=1

* Find the base voltage from the finger's DC, twice, because the finger's
* DC moves a little with its output
op
repeat 2
let base_dc = v(target) - i(vaip) * v(half)
set base = $&base_dc
alterparam vbase = $base
alterparam hold = $base
reset
op
end
let vif = v(ifp)
let vout = v(bbip)
let finger_dc = i(vaip)
print vif vout finger_dc
set output_dc = $&vout
let vcm_dc = v(vcm)
set cm_dc = $&vcm_dc

* Take the node and finger response to differential IF
ac lin 300 10meg 3g
let node = v(ifp) / 0.5
let response = (i(vaip) - i(vain))
write core_diff.raw node response

* Take the node under common-mode IF
alterparam cm = 1
reset
ac lin 300 10meg 3g
let node = v(ifp) / 0.5
write core_cm.raw node

* Take the node's capacitance at DC offsets, for its nonlinear charge
alterparam cm = 0
alterparam offset = -40u
reset
op
let node_v0 = v(ifp)
print node_v0
ac lin 1 100meg 100meg
let node_c0 = imag(0.5 / v(ifp)) / (2 * pi * 100meg)
print node_c0
alterparam offset = -20u
reset
op
let node_v1 = v(ifp)
print node_v1
ac lin 1 100meg 100meg
let node_c1 = imag(0.5 / v(ifp)) / (2 * pi * 100meg)
print node_c1
alterparam offset = 0
reset
op
let node_v2 = v(ifp)
print node_v2
ac lin 1 100meg 100meg
let node_c2 = imag(0.5 / v(ifp)) / (2 * pi * 100meg)
print node_c2
alterparam offset = 20u
reset
op
let node_v3 = v(ifp)
print node_v3
ac lin 1 100meg 100meg
let node_c3 = imag(0.5 / v(ifp)) / (2 * pi * 100meg)
print node_c3
alterparam offset = 40u
reset
op
let node_v4 = v(ifp)
print node_v4
ac lin 1 100meg 100meg
let node_c4 = imag(0.5 / v(ifp)) / (2 * pi * 100meg)
print node_c4
alterparam offset = 0

* Drive the finger drain alone for its capacitance
alterparam drive = 0
alterparam finger = 1
reset
ac lin 1 480meg 480meg
let admittance = 1 / v(xcore.fp)
let c_x = imag(admittance) / (2 * pi * 480meg)
print c_x

* Move the on output and see how far the finger drain follows
alterparam finger = 0
alterparam follow = 1
reset
ac lin 1 10meg 10meg
let follow_k = real(v(xcore.fp) / v(bbip))
print follow_k

* Take the finger's noise current
alterparam drive = 1
alterparam follow = 0
reset
noise v(outp, outn) iacp lin 1 490meg 490meg
let noise_finger = onoise_spectrum * onoise_spectrum
print noise_finger

* Sweep the on output against the finger drain and current
dc vfollow -0.3 0.6 5m
let output = v(bbip)
let drain = v(xcore.fp)
let finger_p = i(vaip)
write core_out.raw output drain finger_p

* Sweep the IF nodes differentially at DC, with the on output held at its
* DC as the LO2 pairs hold it at IF
* Hold vcm too, because its second-order shift at DC would count twice
* with the common-mode admittance that the model applies. The sweep starts
* on the side that converges from a cold start.
alterparam hold = $output_dc
alterparam cmdc = $cm_dc
alterparam cmhold = 1m
alterparam rfollow = 1m
reset
dc idelta 0.15m -0.15m -2u
let node = v(ifp)
let finger_p = i(vaip)
let delta = i(vdelta)
write core_dc.raw delta node finger_p
.endc
.end
