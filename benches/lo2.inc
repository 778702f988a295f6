* LO2, four phases of 25 percent in the order lo2ip, lo2qn, lo2in, lo2qp
* Each phase falls 30 ps after an LO1 rising edge and rises lo2_overlap after
* the next one plus 30 ps, so consecutive phases overlap low by lo2_overlap
* at vdd/2. The overlap must hold a switch of each finger past its threshold
* at every instant, which 40 ps did not at any corner. 80 ps leaves at least
* 0.14 V of overdrive, and a wider one costs gain and IIP3, because two
* switches then share the finger's current for longer. lo2qp starts low, so
* the operating point has one switch of each finger on.
.param lo2_overlap = 80p
vlo2ip l2ip 0 pulse({vdd} 0 30p 80p 80p {t1+lo2_overlap-80p} {t2})
vlo2qn l2qn 0 pulse({vdd} 0 {t1+30p} 80p 80p {t1+lo2_overlap-80p} {t2})
vlo2in l2in 0 pulse({vdd} 0 {2*t1+30p} 80p 80p {t1+lo2_overlap-80p} {t2})
vlo2qp l2qp 0 pulse(0 {vdd} {30p+lo2_overlap} 80p 80p {3*t1-80p-lo2_overlap} {t2})
rlo2ip l2ip lo2ip 50
rlo2in l2in lo2in 50
rlo2qp l2qp lo2qp 50
rlo2qn l2qn lo2qn 50
