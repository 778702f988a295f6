Quad conversion bench

.param vdd = 1.2
.param idc = 1.2m
.param irf = 100u
.param frf = 2.41g
.param fif = 490meg
.param t1 = {1/1.92g}

* device under test
xdut gdp gdn lo1p lo1n ifp ifn 0 quad

* transconductor DC and differential RF current
idcp gdp 0 {idc}
idcn gdn 0 {idc}
irfp gdp 0 sin(0 {irf/2} {frf} 0 0 0)
irfn gdn 0 sin(0 {irf/2} {frf} 0 0 180)

* LO1, phases overlapping high by 40 ps
vlo1p l1p 0 pulse(0 {vdd} 0 50p 50p {t1/2-10p} {t1})
vlo1n l1n 0 pulse({vdd} 0 40p 50p 50p {t1/2-90p} {t1})
rlo1p l1p lo1p 50
rlo1n l1n lo1n 50

* IF nodes held at the mirror's DC
vifp ifp 0 {vdd-0.55}
vifn ifn 0 {vdd-0.55}

.control
set num_threads=1
tran 5p 110n 0 10p

* Take the 490 MHz part of the IF current over the 100 ns window
let iif = i(vifn) - i(vifp)
let inphase = iif * cos(2 * pi * 490e6 * time)
let quadrature = iif * sin(2 * pi * 490e6 * time)
let if_cos = 1e99
let if_sin = 1e99
meas tran if_cos integ inphase from=10n to=110n
meas tran if_sin integ quadrature from=10n to=110n
if if_cos > 1e90 | if_sin > 1e90
  echo "quad_conv: the IF current was not measured"
  quit 1
end
let i_if = 2 / 100n * sqrt(if_cos^2 + if_sin^2)
let quad_conv_db = 20 * log10(i_if / 100u)
print i_if quad_conv_db
.endc
.end
