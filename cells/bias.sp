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

* copy of iref
* The copy matches the replica, so it carries iref at every corner. The
* PMOS diode is wide to hold the copy's drain near the replica's. At 4 um
* it left the copy in triode at 1.08 V, and the sinks carried 18 percent
* less at the slow corners than at ff_cold.
xmc pd iref sc vss sg13_lv_nmos w=12u l=0.3u ng=1
xrc sc vss vss rppd w=1u l=5.35u

* sink reference, 5:7 from the copy
xpd pd pd vdd vdd sg13_lv_pmos w=20u l=1u ng=5
xpm sd pd vdd vdd sg13_lv_pmos w=28u l=1u ng=7
xsd sd sd vss vss sg13_lv_nmos w=45u l=1.5u ng=3

* sink gate filter
* The sinks' gates (about 6 pF) are the capacitor. About 0.55 kohm lets the
* gate settle within the testbench's 50 ns from an operating point whose
* outputs sit at 0 and 0.9 V. With 10 kohm the gate
* was still moving 10 mV in the window and the image rejection fell to
* 53 dB. Noise from the iref pin reaches the four sinks in common mode.
xrs sd vsink vss rppd w=2u l=4u

* IF common mode
* rppd of 40 kohm a side keeps the divider's load on the IF nodes small
* next to the diode, and the capacitor to vdd keeps IF off the bypass gates
xrcp ifp vcm vss rppd w=0.5u l=78u
xrcn ifn vcm vss rppd w=0.5u l=78u
xccm vcm vdd cap_cmim w=26u l=26u
.ends bias
