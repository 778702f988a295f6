Model block: transconductor DC sweep with an ideal tail
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.option reltol=1e-7 abstol=1e-15 vntol=1e-10

* pair fed by an ideal tail at its own DC
xbias iref vbias vsink ifp ifn vcm vdd 0 bias
xgm rfp rfn gdp gdn tail vbias 0 gm
itail tail 0 {2*current}
xquad gdp gdn lo1p lo1n ifp ifn 0 quad
vsup vdd 0 {vdd}
iref vdd iref 50u
vlo1p lo1p 0 {vdd}
vlo1n lo1n 0 0
vifp ifp 0 {vif}
vifn ifn 0 {vif}

* differential input about the bias
vin din 0 0
erp rfp vbias din 0 0.5
ern rfn vbias din 0 -0.5

.control
set num_threads=1
dc vin -40m 40m 1m
let idiff = i(vifn) - i(vifp)
let vdiff = v(din)
write pair_dc.raw vdiff idiff
.endc
.end
