* Tail tank
.subckt tank tail vss

* The kit has no inductor model, so the coil is an ideal L with the series
* resistance of a Q of 8 at 2.44 GHz. It is placed off the drawn core.
ltank tail coil 8n
rtank coil vss 15.3

* tuning capacitor
* Tuned by the pair's common-mode transconductance in the whole circuit
* (ifpole bench), for its least worst value over 2.405 to 2.49 GHz at tt. A
* sweep of the tail node alone reads the pair's low source impedance and
* tuned the first cut to 2.0 GHz.
xctank tail vss cap_cmim w=18.5u l=18.5u
.ends tank
