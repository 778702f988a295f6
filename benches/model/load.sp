Model block: baseband loads
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* one load held at the output DC, one driven for its noise
xheld hip hin hqp hqn 0 load
vhip hip 0 {vout}
vhin hin 0 {vout}
vhqp hqp 0 {vout}
vhqn hqn 0 {vout}
xfree fip fin fqp fqn 0 load
idrive 0 fip dc {vout/1k} ac 1
iother 0 fin dc {vout/1k}
iqp 0 fqp dc {vout/1k}
iqn 0 fqn dc {vout/1k}

.control
set num_threads=1
op
let resistance = v(hip) / (-i(vhip))
print resistance
noise v(fip, fin) idrive lin 1 10meg 10meg
let noise_voltage = onoise_spectrum * onoise_spectrum
print noise_voltage
.endc
.end
