* LO1 switching quad
.subckt quad gdp gdn lo1p lo1n ifp ifn vss

* switches
* 32 um at minimum L holds the transconductor's drain near 0.3 V at the
* slow corners with 1.2 mA a side. At 8 um the pair went into triode there and
* lost 4 dB of gain at ss_hot.
xm1 ifp lo1p gdp vss sg13_lv_nmos w=32u l=0.13u ng=16
xm2 ifn lo1n gdp vss sg13_lv_nmos w=32u l=0.13u ng=16
xm3 ifn lo1p gdn vss sg13_lv_nmos w=32u l=0.13u ng=16
xm4 ifp lo1n gdn vss sg13_lv_nmos w=32u l=0.13u ng=16
.ends quad
