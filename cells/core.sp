* IF current mirror and LO2 switching pairs
.subckt core ifp ifn vcm hi lo2ip lo2in lo2qp lo2qn bbip bbin bbqp bbqn vdd vss

* range select inverter
xinvn hib hi vss vss sg13_lv_nmos w=1u l=0.13u
xinvp hib hi vdd vdd sg13_lv_pmos w=2u l=0.13u

* diode and bypass units, ifp side
* Every unit is the same device, so the bypass units carry the diode's DC by
* matching and the finger carries N times it. The fourth bypass unit has its
* gate on vcm in both ranges, so the diode keeps a fifth of I_IF. More fixed
* units buy gain but cost the mirror's IIP3 dB for dB, and one is the most
* that holds -9 dBm at ff_cold.
xdp ifp ifp vdd vdd sg13_lv_pmos w=24u l=0.18u ng=8
xbp1 ifp bgp vdd vdd sg13_lv_pmos w=24u l=0.18u ng=8
xbp2 ifp bgp vdd vdd sg13_lv_pmos w=24u l=0.18u ng=8
xbp3 ifp bgp vdd vdd sg13_lv_pmos w=24u l=0.18u ng=8
xbp4 ifp vcm vdd vdd sg13_lv_pmos w=24u l=0.18u ng=8

* range switches, ifp side
* The vcm switches must hold the bypass gates at AC ground against the
* bypass units' gate-drain capacitance, or the bypass carries IF and N falls.
* At half this width the gates carried 2.3 to 3.2 percent of the IF swing.
xshpn bgp hi vcm vss sg13_lv_nmos w=32u l=0.13u ng=8
xshpp bgp hib vcm vdd sg13_lv_pmos w=64u l=0.13u ng=16
xslpn bgp hib ifp vss sg13_lv_nmos w=4u l=0.13u
xslpp bgp hi ifp vdd sg13_lv_pmos w=8u l=0.13u

* low-range capacitance, ifp side
* An NMOS with the full supply on its gate grounds it in the low range. Left
* floating in the high range, it loads the node only through its bottom
* plate's junction.
xclp ifp cbp cap_cmim w=50u l=50u
xscbp cbp hib vss vss sg13_lv_nmos w=64u l=0.13u ng=16

* output finger, ifp side
xop1 fp ifp vdd vdd sg13_lv_pmos w=24u l=0.18u ng=8
xop2 fp ifp vdd vdd sg13_lv_pmos w=24u l=0.18u ng=8
xop3 fp ifp vdd vdd sg13_lv_pmos w=24u l=0.18u ng=8
xop4 fp ifp vdd vdd sg13_lv_pmos w=24u l=0.18u ng=8

* diode and bypass units, ifn side
xdn ifn ifn vdd vdd sg13_lv_pmos w=24u l=0.18u ng=8
xbn1 ifn bgn vdd vdd sg13_lv_pmos w=24u l=0.18u ng=8
xbn2 ifn bgn vdd vdd sg13_lv_pmos w=24u l=0.18u ng=8
xbn3 ifn bgn vdd vdd sg13_lv_pmos w=24u l=0.18u ng=8
xbn4 ifn vcm vdd vdd sg13_lv_pmos w=24u l=0.18u ng=8

* range switches, ifn side
xshnn bgn hi vcm vss sg13_lv_nmos w=32u l=0.13u ng=8
xshnp bgn hib vcm vdd sg13_lv_pmos w=64u l=0.13u ng=16
xslnn bgn hib ifn vss sg13_lv_nmos w=4u l=0.13u
xslnp bgn hi ifn vdd sg13_lv_pmos w=8u l=0.13u

* low-range capacitance, ifn side
xcln ifn cbn cap_cmim w=50u l=50u
xscbn cbn hib vss vss sg13_lv_nmos w=64u l=0.13u ng=16

* output finger, ifn side
xon1 fn ifn vdd vdd sg13_lv_pmos w=24u l=0.18u ng=8
xon2 fn ifn vdd vdd sg13_lv_pmos w=24u l=0.18u ng=8
xon3 fn ifn vdd vdd sg13_lv_pmos w=24u l=0.18u ng=8
xon4 fn ifn vdd vdd sg13_lv_pmos w=24u l=0.18u ng=8

* LO2 switches, one a phase for each finger
* The phases come in the order lo2ip, lo2qn, lo2in, lo2qp, so each finger
* visits bbip, bbqn, bbin, bbqp in turn (fn in the opposite sign). Each
* switch's well is tied to its finger to avoid the body effect.
* 40 um leaves the finger 0.27 V at ss_cold for about 0.9 mA. At 24 um
* the finger neared triode at the slow corners and the two-tone IIP3 fell to
* -10.4 dBm there, while 48 um cost it at ff_cold and 64 um at ss_hot.
xspi bbip lo2ip fp fp sg13_lv_pmos w=40u l=0.13u ng=10
xspq bbqn lo2qn fp fp sg13_lv_pmos w=40u l=0.13u ng=10
xspib bbin lo2in fp fp sg13_lv_pmos w=40u l=0.13u ng=10
xspqb bbqp lo2qp fp fp sg13_lv_pmos w=40u l=0.13u ng=10
xsni bbin lo2ip fn fn sg13_lv_pmos w=40u l=0.13u ng=10
xsnq bbqp lo2qn fn fn sg13_lv_pmos w=40u l=0.13u ng=10
xsnib bbip lo2in fn fn sg13_lv_pmos w=40u l=0.13u ng=10
xsnqb bbqn lo2qp fn fn sg13_lv_pmos w=40u l=0.13u ng=10

.ends core
