* RF transconductor
.subckt gm rfp rfn gdp gdn tail vbias vss

* input pair
* 24 fingers of 12 um at 1.2 mA a side keep the drain in saturation at the
* slow corners, where the quad leaves it near 0.3 V. The gate capacitance
* and its drawn wiring cost about 1.85 dB of input loss. L of 0.3 um keeps
* the drain conductance well under the quad's input conductance.
xmp gdp rfp sp vss sg13_lv_nmos w=288u l=0.3u ng=24
xmn gdn rfn sn vss sg13_lv_nmos w=288u l=0.3u ng=24

* degeneration
* About 30 ohm lifts the pair's own IIP3 to about -2 dBm. rppd tracks the
* corners better than rsil, whose Gm would move 3 dB from ss_hot to ff_cold.
xrsp sp tail vss rppd w=10u l=0.9u
xrsn sn tail vss rppd w=10u l=0.9u

* gate bias from the replica
* 10 kohm is far above the 50 ohm source, so it costs no gain
xrbp vbias rfp vss rppd w=0.5u l=20u
xrbn vbias rfn vss rppd w=0.5u l=20u
.ends gm
