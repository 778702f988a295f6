* Baseband loads
.subckt load bbip bbin bbqp bbqn vsink vss

* load resistors
* rsil rises with temperature where the pair's Gm and the mirror's pole
* fall, which flattens the gain over the corners. 266 um (1.84 kohm at tt)
* holds 16.5 dB at ss_hot and ss_cold by 0.14 dB, and the two-tone's
* -9 dBm at tt by 0.16 dB. 246 um missed 16.5 dB at ss_hot.
xrip bbip vss vss rsil w=1u l=266u
xrin bbin vss vss rsil w=1u l=266u
xrqp bbqp vss vss rsil w=1u l=266u
xrqn bbqn vss vss rsil w=1u l=266u

* current sinks
* Ten fingers of the sink diode's unit in the bias block, 0.22 to 0.27 mA
* each. The sinks take about half of each output's DC, which holds the
* output DC under the LO2 switches' threshold at tt, ss_hot and ff_cold.
* W/L of 100 keeps vdsat at 0.135 V at ff_cold, where the two-tone's trough
* comes within 35 mV of it. The IIP3 falls 2 dB once a sink leaves
* saturation. The 225 um^2 hold the sinks' part of the offset sigma under
* 2 mV.
xsip bbip vsink vss vss sg13_lv_nmos w=150u l=1.5u ng=10
xsin bbin vsink vss vss sg13_lv_nmos w=150u l=1.5u ng=10
xsqp bbqp vsink vss vss sg13_lv_nmos w=150u l=1.5u ng=10
xsqn bbqn vsink vss vss sg13_lv_nmos w=150u l=1.5u ng=10
.ends load
