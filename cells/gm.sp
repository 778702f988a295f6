* RF transconductor
.subckt gm rfp rfn gdp gdn tail vbias vss

* input pair
* 12 fingers of 12 um hold gm/Id near 16 at 0.6 mA. L of 0.3 um rather
* than the minimum keeps the drain conductance well under the IF node's, which
* would otherwise take a third of the signal current.
xmp gdp rfp sp vss sg13_lv_nmos w=144u l=0.3u ng=12
xmn gdn rfn sn vss sg13_lv_nmos w=144u l=0.3u ng=12

* degeneration
* 5 ohm, 6 um wide to carry 0.6 mA within the kit's current density
xrsp sp tail vss rsil w=6u l=3u
xrsn sn tail vss rsil w=6u l=3u

* gate bias from the replica
* 10 kohm is far above the 50 ohm source, so it costs no gain
xrbp vbias rfp vss rppd w=0.5u l=20u
xrbn vbias rfn vss rppd w=0.5u l=20u

* wire estimate
cwdp gdp vss 8f
cwdn gdn vss 8f
cwt tail vss 10f
.ends gm
