* fennel_core drawn core, Rf beside the DDA's iout pin

.include fennel_dda.spice
.include fennel_rf.spice

.subckt fennel_core vdd vss inp inn out iout gp gn bpt bns bnc bpc pd fa fb
Xdda vdd vss inp inn out iout gp gn bpt bns bnc bpc pd fa fb fennel_dda
Xrf out iout vss fennel_rf
.ends fennel_core
