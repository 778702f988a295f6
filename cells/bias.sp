* Bias
.subckt bias iref vbias vsink ifp ifn vcm vdd vss

* transconductor replica
* one 24th of a pair side at one 24th of its current, with its source
* resistor scaled up by 24 for the degeneration and the coil's drop
xmr iref iref sr vss sg13_lv_nmos w=12u l=0.3u ng=1
xrr sr vss vss rppd w=1u l=5.35u

* bias filter
* keeps the iref pin's noise and LO pickup off the transconductor gates
xrf iref vbias vss rppd w=0.5u l=20u
xcf vbias vss cap_cmim w=20u l=20u

xrs iref vsink vss rppd w=0.5u l=20u
xcs vsink vss cap_cmim w=20u l=20u

* IF common mode
* rppd of 40 kohm a side keeps the divider's load on the IF nodes small
* next to the diode, and the capacitor to vdd keeps IF off the bypass gates
xrcp ifp vcm vss rppd w=0.5u l=78u
xrcn ifn vcm vss rppd w=0.5u l=78u
xccm vcm vdd cap_cmim w=26u l=26u
.ends bias
