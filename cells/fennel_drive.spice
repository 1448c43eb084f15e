* fennel_drive top level

.include fennel_bias.spice
.include fennel_dda.spice
.include fennel_out.spice
.include fennel_rf.spice
.include fennel_servo.spice
.include fennel_wake.spice

.subckt fennel_drive vdd vss inp inn iout vret iref pd
Xbias vdd vss iref pd pdb bpt bns bnc bpc fennel_bias
Xdda vdd vss inp inn out iout gp gn bpt bns bnc bpc pd fa fb fennel_dda
Xout vdd vss gp gn out hold holdb bpt bns fennel_out
Xrf out iout vss fennel_rf
Xservo vdd vss iout vret fa fb bpt pd fennel_servo
Xwake vdd vss inp inn pdb bns hold holdb fennel_wake
.ends fennel_drive
