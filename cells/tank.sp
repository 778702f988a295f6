* Tail tank
.subckt tank tail vss

* The kit has no inductor model, so the coil is an ideal L with the series
* resistance of a Q of 8 at 2.44 GHz. It is placed off the drawn core.
ltank tail coil 8n
rtank coil vss 15.3

* tuning capacitor
* Sized by an AC sweep of the tail node, to resonate at 2.44 GHz with the
* pair's source junctions and wiring.
xctank tail vss cap_cmim w=22.3u l=22.3u
.ends tank
