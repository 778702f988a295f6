* IF current mirror and LO2 switching pairs
.subckt core ifp ifn vcm hi lo2ip lo2in lo2qp lo2qn bbip bbin bbqp bbqn vdd vss

* range select inverter
xinvn hib hi vss vss sg13_lv_nmos w=1u l=0.13u
xinvp hib hi vdd vdd sg13_lv_pmos w=2u l=0.13u

* diode and bypass units, ifp side
* 12/0.18 in four fingers holds Vsg near 0.63 V at 0.15 mA. Its gate and
* overlap capacitance set the IF pole, so the unit is no larger than the I/Q
* gain matching needs.
xdp ifp ifp vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4
xbp1 ifp bgp vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4
xbp2 ifp bgp vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4
xbp3 ifp bgp vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4

* range switches
xshpn bgp hi vcm vss sg13_lv_nmos w=2u l=0.13u
xshpp bgp hib vcm vdd sg13_lv_pmos w=4u l=0.13u
* Ron is about 1 kohm at typical and 6 kohm at ss_cold, so in the low range
* the bypass gates lag their IF node. The step bench covers it at each corner.
xslpn bgp hib ifp vss sg13_lv_nmos w=4u l=0.13u
xslpp bgp hi ifp vdd sg13_lv_pmos w=8u l=0.13u

* low-range capacitance
* Sized by the step bench so that the node's admittance at 490 MHz is four
* times the high range's. An NMOS with the full supply on its gate grounds it
* in the low range. Left floating in the high range, it loads the node only
* through its bottom plate's junction.
xclp ifp cbp cap_cmim w=39u l=39u
xscbp cbp hib vss vss sg13_lv_nmos w=64u l=0.13u ng=16

* output units
xoip1 fip ifp vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4
xoip2 fip ifp vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4
xoip3 fip ifp vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4
xoip4 fip ifp vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4
xoqp1 fqp ifp vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4
xoqp2 fqp ifp vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4
xoqp3 fqp ifp vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4
xoqp4 fqp ifp vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4

* diode and bypass units, ifn side
xdn ifn ifn vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4
xbn1 ifn bgn vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4
xbn2 ifn bgn vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4
xbn3 ifn bgn vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4

* range switches
xshnn bgn hi vcm vss sg13_lv_nmos w=2u l=0.13u
xshnp bgn hib vcm vdd sg13_lv_pmos w=4u l=0.13u
xslnn bgn hib ifn vss sg13_lv_nmos w=4u l=0.13u
xslnp bgn hi ifn vdd sg13_lv_pmos w=8u l=0.13u

* low-range capacitance
xcln ifn cbn cap_cmim w=39u l=39u
xscbn cbn hib vss vss sg13_lv_nmos w=64u l=0.13u ng=16

* output units
xoin1 fin ifn vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4
xoin2 fin ifn vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4
xoin3 fin ifn vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4
xoin4 fin ifn vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4
xoqn1 fqn ifn vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4
xoqn2 fqn ifn vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4
xoqn3 fqn ifn vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4
xoqn4 fqn ifn vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4

* LO2 switching pairs
* Each pair sits in a well tied to its sources, to avoid the body effect at
* 0.4 V of source-to-well bias. A wider switch drops less but loads the
* finger node, which raises the output units' Miller capacitance.
xsipa bbip lo2ip fip fip sg13_lv_pmos w=48u l=0.13u ng=12
xsipb bbin lo2in fip fip sg13_lv_pmos w=48u l=0.13u ng=12
xsina bbin lo2ip fin fin sg13_lv_pmos w=48u l=0.13u ng=12
xsinb bbip lo2in fin fin sg13_lv_pmos w=48u l=0.13u ng=12
xsqpa bbqp lo2qp fqp fqp sg13_lv_pmos w=48u l=0.13u ng=12
xsqpb bbqn lo2qn fqp fqp sg13_lv_pmos w=48u l=0.13u ng=12
xsqna bbqn lo2qp fqn fqn sg13_lv_pmos w=48u l=0.13u ng=12
xsqnb bbqp lo2qn fqn fqn sg13_lv_pmos w=48u l=0.13u ng=12

* wire estimate
cwifp ifp vss 15f
cwifn ifn vss 15f
cwfip fip vss 5f
cwfin fin vss 5f
cwfqp fqp vss 5f
cwfqn fqn vss 5f
.ends core
