Bias block DC bench

.param vdd = 1.2
.param iref = 50u

* device under test
xdut iref vbias vsink ifp ifn vcm vdd 0 bias

* supply, which feeds the block alone
vsup vdd 0 {vdd}

* reference current from a source of its own
iiref 0 iref {iref}

* IF nodes at the mixer's DC
vifp ifp 0 {vdd - 0.55}
vifn ifn 0 {vdd - 0.55}

* four copies of the load's sinks, drains held at 0.3 V, the first behind an ammeter
vdrain drain 0 0.3
vmeter drain drain1 0
xsink1 drain1 vsink 0 0 sg13_lv_nmos w=150u l=1.5u ng=10
xsink2 drain vsink 0 0 sg13_lv_nmos w=150u l=1.5u ng=10
xsink3 drain vsink 0 0 sg13_lv_nmos w=150u l=1.5u ng=10
xsink4 drain vsink 0 0 sg13_lv_nmos w=150u l=1.5u ng=10

.control
set num_threads=1

* Take the DC from op, because no loop in the block can settle in a second state
op

* Compute the figures
let supply_ua = -i(vsup) * 1e6
let sink_ua = i(vmeter) * 1e6
let sink_ratio = sink_ua / (@iiref[dc] * 1e6)
let vbias_v = v(vbias)
let vsink_v = v(vsink)
let iref_v = v(iref)
let vcm_v = v(vcm)

* Check that the operating point carries current
if supply_ua <= 0 or sink_ua <= 0
  echo "bias_dc: the operating point carries no current"
  quit 1
end

* Print the figures
print supply_ua sink_ua sink_ratio vbias_v vsink_v iref_v vcm_v
.endc
.end
