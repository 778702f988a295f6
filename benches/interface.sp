Interface bench of the downconversion mixer
.include ../cells/downmix.sp

.param hi = 1
.include drive.inc

* No RF tone, and a differential 10 MHz current into the I outputs
.param arf = 0
.param iinj = 10u
iop 0 injp sin(0 {iinj} 10meg)
ion 0 injn sin(0 {iinj} 10meg 0 0 180)
vinjp injp bbip 0
vinjn injn bbin 0
.save v(cpp) v(cpn) v(iref) i(vinjp) i(vinjn)

.control
set num_threads=1

* Read the iref pin
op
let iref_v = v(iref)
print iref_v

* Input impedance at 2.41 GHz, as a parallel R and C across the pins
* The LOs sit in their t = 0 state. The pins' current is read on the 50 ohm
* source resistors.
ac lin 1 2.41g 2.41g
let yin = ((v(srcp) - v(cpp)) / 50) / (v(rfp) - v(rfn))
let rin_high_ohm = 1 / real(yin)
let cin_high_ff = imag(yin) / (2 * pi * 2.41g) * 1e15
print rin_high_ohm cin_high_ff

* Run the LOs with the injection for the output impedance and supply current
tran 5p 150n 0 10p
let vd = v(bbip) - v(bbin)
let id = (i(vinjp) - i(vinjn)) / 2
let vd_cos = vd * cos(2 * pi * 10meg * time)
let vd_sin = vd * sin(2 * pi * 10meg * time)
let id_cos = id * cos(2 * pi * 10meg * time)
let id_sin = id * sin(2 * pi * 10meg * time)
let idd = -i(vsup)
meas tran vd_c integ vd_cos from=50n to=150n
meas tran vd_s integ vd_sin from=50n to=150n
meas tran id_c integ id_cos from=50n to=150n
meas tran id_s integ id_sin from=50n to=150n
meas tran idd_mean avg idd from=50n to=150n
let supply_ma = idd_mean * 1e3
print supply_ma

* Divide the phasors, then take out the bench's 10 kohm and 2 pF on each
* output, 20 kohm and 1 pF across the pair
let v_re = vd_c
let v_im = -vd_s
let i_re = id_c
let i_im = -id_s
let i_sq = i_re * i_re + i_im * i_im
let z_re = (v_re * i_re + v_im * i_im) / i_sq
let z_im = (v_im * i_re - v_re * i_im) / i_sq
let z_sq = z_re * z_re + z_im * z_im
let y_re = z_re / z_sq - 1 / 20k
let y_im = -z_im / z_sq - 2 * pi * 10meg * 1p
let rout_ohm = 1 / y_re
let cout_ff = y_im / (2 * pi * 10meg) * 1e15
let zout_ohm = 1 / sqrt(y_re * y_re + y_im * y_im)
print rout_ohm cout_ff zout_ohm

* Input impedance in the low range
alterparam hi = 0
reset
ac lin 1 2.41g 2.41g
let yin = ((v(srcp) - v(cpp)) / 50) / (v(rfp) - v(rfn))
let rin_low_ohm = 1 / real(yin)
let cin_low_ff = imag(yin) / (2 * pi * 2.41g) * 1e15
print rin_low_ohm cin_low_ff

* Supply current with the reference off
alter iref dc = 0
op
let off_supply_ua = -i(vsup) * 1e6
print off_supply_ua
.endc
.end
