Model block: transconductor at its operating point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* transconductor with its tank, and the quad with LO1 held
xbias iref vbias vsink ifp ifn vcm vdd 0 bias
xgm rfp rfn gdp gdn tail vbias 0 gm
xtank tail 0 tank
xquad gdp gdn lo1p lo1n ifp ifn 0 quad
vsup vdd 0 {vdd}
iref vdd iref 50u
vlo1p lo1p 0 {vdd}
vlo1n lo1n 0 0

* IF nodes held at the mirror's DC
vifp ifp 0 {vif}
vifn ifn 0 {vif}
hifp outp 0 vifp 1
hifn outn 0 vifn 1

* source of the benches, 50 ohm a side through 20 pF
vin din 0 dc 0 ac 1
erp srcp 0 din 0 0.5
ern srcn 0 din 0 -0.5
rsp srcp cpp 50
rsn srcn cpn 50
csp cpp rfp 20p
csn cpn rfn 20p

.control
set num_threads=1
op
let current = -i(vifp)
print current

* Take the pins' share of the source and the transconductance from it
ac lin 1 2.41g 2.41g
let transfer = v(rfp) - v(rfn)
let transfer_re = real(transfer)
let transfer_im = imag(transfer)
let side = (v(srcp) - v(cpp)) / 50 / v(rfp)
let c_in = imag(side) / (2 * pi * 2.41g)
let gm_source = mag(i(vifp) - i(vifn))
print transfer_re transfer_im c_in gm_source

* Noise of the output current, source included
noise v(outp, outn) vin lin 1 2.41g 2.41g
let noise_total = onoise_spectrum * onoise_spectrum
print noise_total
.endc
.end
