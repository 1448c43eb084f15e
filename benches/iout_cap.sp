fennel-drive iout_cap bench: capacitance that the drawn core puts on iout
.include ../cells/fennel_drive.spice
.include fixture.inc

* drawn core biased by fennel_bias and closed at DC through fennel_out
Xbias vdd 0 iref pd pdb bpt bns bnc bpc fennel_bias
Xcore vdd 0 inp inn out iout gp gn bpt bns bnc bpc pd fa fb fennel_core
Xout vdd 0 gp gn out pd pdb bpt bns fennel_out
Vpd pd 0 0

* Hold out and the DDA's outputs still at the measuring frequency, as the closed loop nearly
* does, while the operating point stays the loop's own. Held out also counts iout's coupling
* to out in full.
Chout out 0 1
Chgp gp 0 1
Chgn gn 0 1

* AC source holding iout at vret
Vc iout ret dc 0 ac 1

.control
save i(vc)
ac lin 1 500k 500k
let y = -i(vc)
let iout_cap_ff = 1e15 * imag(y) / (2 * pi * 500e3)
let rf_ac_kohm = 1e-3 / real(y)
print iout_cap_ff rf_ac_kohm
.endc
.end
