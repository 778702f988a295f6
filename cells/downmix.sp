* Two-step downconversion mixer
.include gm.sp
.include tank.sp
.include quad.sp
.include core.sp
.include load.sp
.include bias.sp

.subckt downmix vdd vss rfp rfn lo1p lo1n lo2ip lo2in lo2qp lo2qn hi iref bbip bbin bbqp bbqn
xbias iref vbias vsink ifp ifn vcm vdd vss bias
xgm rfp rfn gdp gdn tail vbias vss gm
xtank tail vss tank
xquad gdp gdn lo1p lo1n ifp ifn vss quad
xcore ifp ifn vcm hi lo2ip lo2in lo2qp lo2qn bbip bbin bbqp bbqn vdd vss core
xload bbip bbin bbqp bbqn vsink vss load
.ends downmix
