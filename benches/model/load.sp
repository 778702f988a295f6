Model block: baseband loads
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* loads with their sinks biased from iref
xbias iref vbias vsink ifh ifh vcm vdd 0 bias
vsup vdd 0 {vdd}
iref vdd iref 50u
vif ifh 0 {vdd - 0.55}
xload fip fin fqp fqn vsink 0 load

* Hold each output at the output DC through a coil, which is open at
* baseband and adds no noise
vhold hold 0 {vout}
lip fip hold 1
lin fin hold 1
lqp fqp hold 1
lqn fqn hold 1
idrive 0 fip dc 0 ac 1

.control
set num_threads=1
op
let load_current = -i(vhold) / 4
let sink_gate = v(vsink)
print load_current sink_gate
ac lin 1 10meg 10meg
let resistance = 1 / real(1 / v(fip))
print resistance
noise v(fip, fin) idrive lin 1 10meg 10meg
let noise_voltage = onoise_spectrum * onoise_spectrum
print noise_voltage
.endc
.end
