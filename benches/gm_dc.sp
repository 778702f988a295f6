Transconductor Gm from a DC sweep with an ideal tail
.include ../cells/bias.sp
.param vdd = 1.2
.param iif = 1.2m
.param vdrain = 0.3

* pair and its gate bias
xbias iref vbias vsink ifp ifn vcm vdd 0 bias
xgm rfp rfn gdp gdn tail vbias 0 gm
vsup vdd 0 {vdd}
iref vdd iref 50u
vifp ifp 0 {vdd - 0.5}
vifn ifn 0 {vdd - 0.5}

* ideal tail and drains held at the quad's DC
itail tail 0 {2*iif}
vdrain drain 0 {vdrain}
vdp drain gdp 0
vdn drain gdn 0

* differential input about the bias
vin din 0 0
erp rfp vbias din 0 0.5
ern rfn vbias din 0 -0.5

.control
set num_threads=1
dc vin -80m 80m 10m
let idiff = i(vdp) - i(vdn)
let points = length(idiff)
echo "gm_dc: swept $&points points"

* Stop when the sweep did not reach every point
if points < 17
  echo "gm_dc: the sweep stopped early"
  quit 1
end

* Take gm and gm3 from central differences at 10 mV
let h = 10m
let g1 = (8*(idiff[9] - idiff[7]) - (idiff[10] - idiff[6])) / (12*h)
let g3 = (idiff[10] - 2*idiff[9] + 2*idiff[7] - idiff[6]) / (2*h*h*h) / 6

* Refer the intercept to the available power of a 100 ohm differential source
let pair_gm_ms = g1 * 1e3
let pair_iip3_dbm = 10*log10(4/3*abs(g1/g3) / 800 / 1e-3)
let pair_id_ma = (i(vdp)[8] + i(vdn)[8]) / 2 * 1e3
print pair_gm_ms pair_iip3_dbm pair_id_ma
.endc
.end
