* LO1 switching quad
.subckt quad gdp gdn lo1p lo1n ifp ifn vss

* switches
* 8 um at minimum L commutes fully at ss_cold, where the gate drive is
* least. A wider quad loads the transconductor's drain, which takes RF current
* from the IF path.
xm1 ifp lo1p gdp vss sg13_lv_nmos w=8u l=0.13u ng=4
xm2 ifn lo1n gdp vss sg13_lv_nmos w=8u l=0.13u ng=4
xm3 ifn lo1p gdn vss sg13_lv_nmos w=8u l=0.13u ng=4
xm4 ifp lo1n gdn vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends quad
