Model block: LO1 quad two-tone
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param t1 = {1/1.92g}

* transconductor at its DC, with the bench's source impedance on its gates
xbias iref vbias vsink ifp ifn vcm vdd 0 bias
xgm rfp rfn gdp gdn tail vbias 0 gm
xtank tail 0 tank
xquad gdp gdn lo1p lo1n ifp ifn 0 quad
vsup vdd 0 {vdd}
iref vdd iref 50u
rsp rfp cpp 50
rsn rfn cpn 50
csp cpp 0 20p
csn cpn 0 20p

* two RF tones added at the quad's sources
irfp gdp 0 sin(0 {irf/2} 2.41g 0 0 0)
irfn gdn 0 sin(0 {irf/2} 2.41g 0 0 180)
irf2p gdp 0 sin(0 {irf/2} 2.43g 0 0 0)
irf2n gdn 0 sin(0 {irf/2} 2.43g 0 0 180)

* LO1 of the benches, phases overlapping high by 40 ps
vlo1p l1p 0 pulse(0 {vdd} 0 50p 50p {t1/2-10p} {t1})
vlo1n l1n 0 pulse({vdd} 0 40p 50p 50p {t1/2-90p} {t1})
rlo1p l1p lo1p 50
rlo1n l1n lo1n 50

* IF nodes held at the mirror's DC
vifp ifp 0 {vif}
vifn ifn 0 {vif}

.control
set num_threads=1
tran 5p 110n 0 10p
let iif = i(vifn) - i(vifp)
write quad.raw iif
.endc
.end
