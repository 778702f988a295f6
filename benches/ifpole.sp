IF pole bench of the downconversion mixer
.include ../cells/downmix.sp

.param hi = 1
.include drive.inc

.control
set num_threads=1
* Hold the LOs in their t = 0 state, so the quad and the LO2 pairs pass
* the signal straight through and the IF nodes can be swept in AC.
save v(xdut.ifp) v(xdut.ifn) v(rfp) v(rfn) v(xdut.xcore.bgp) v(xdut.xcore.bgn)
save v(xdut.xgm.sp) v(xdut.xgm.sn) v(xdut.tail) v(xdut.xtank.coil) v(hi) v(vdd)

* Find the degeneration resistors' conductance from their DC drop
* ngspice gives no AC current for a device inside a subcircuit, and .probe
* does not reach one, so the pair's source current is read as the AC drop
* across each resistor times this conductance. The devices of the extracted
* pair are renumbered, so its DC current is read in the tank, which stays
* schematic, and shared between the two matched resistors.
op
let i_tail = v(xdut.xtank.coil) / @r.xdut.xtank.rtank[resistance]
let g_deg = i_tail / (v(xdut.xgm.sp) + v(xdut.xgm.sn) - 2 * v(xdut.tail))
let g_deg_p = g_deg
let g_deg_n = g_deg
let high_range = v(hi) > 0.5 * v(vdd)
set g_deg_p = "$&g_deg_p"
set g_deg_n = "$&g_deg_n"
set high_range = "$&high_range"

* Sweep the IF response with the differential drive
ac dec 40 10meg 3g
let if_gain = db((v(xdut.ifp) - v(xdut.ifn)) / (v(rfp) - v(rfn)))
meas ac if_gain_10meg find if_gain at=10meg
meas ac if_gain_490meg find if_gain at=490meg
let if_drop = if_gain - if_gain_10meg
meas ac pole_hz when if_drop=-3
let if_loss_490_db = if_gain_10meg - if_gain_490meg
let if_pole_ghz = pole_hz / 1e9
print if_loss_490_db if_pole_ghz

* Compare the bypass gates' swing with the IF node's
* Only the high range holds the bypass gates at vcm, so the figure means
* nothing in the low range and is left out there.
if $high_range
  let gate_ratio = mag((v(xdut.xcore.bgp) - v(xdut.xcore.bgn)) / (v(xdut.ifp) - v(xdut.ifn)))
  meas ac gate_ratio_490meg find gate_ratio at=490meg
  let bypass_gate_pct = 100 * gate_ratio_490meg
  print bypass_gate_pct
end

* Read the pair's differential transconductance across the band
ac lin 18 2.405g 2.49g
let i_p = $g_deg_p * (v(xdut.xgm.sp) - v(xdut.tail))
let i_n = $g_deg_n * (v(xdut.xgm.sn) - v(xdut.tail))
let gm_diff = 1e3 * mag((i_p - i_n) / (v(rfp) - v(rfn)))
meas ac gm_diff_ms find gm_diff at=2.41g

* Drive both pins in phase for the common-mode transconductance
* It is the pair's whole source current over the pins' mean voltage.
alter vrfn acphase = 0
ac lin 18 2.405g 2.49g
let i_p = $g_deg_p * (v(xdut.xgm.sp) - v(xdut.tail))
let i_n = $g_deg_n * (v(xdut.xgm.sn) - v(xdut.tail))
let gm_cm = 2e3 * mag((i_p + i_n) / (v(rfp) + v(rfn)))
meas ac gm_cm_ms find gm_cm at=2.41g
meas ac gm_cm_band_ms max gm_cm
set gm_cm_band = "$&gm_cm_band_ms"

* Short the tank's coil for the reference
alter @l.xdut.xtank.ltank[inductance] = 1e-15
ac lin 18 2.405g 2.49g
let i_p = $g_deg_p * (v(xdut.xgm.sp) - v(xdut.tail))
let i_n = $g_deg_n * (v(xdut.xgm.sn) - v(xdut.tail))
let gm_cm_short = 2e3 * mag((i_p + i_n) / (v(rfp) + v(rfn)))
meas ac gm_cm_short_ms find gm_cm_short at=2.41g

* Compare the band's worst with the shorted coil
let tank_ratio = $gm_cm_band / gm_cm_short_ms
print tank_ratio
.endc
.end
