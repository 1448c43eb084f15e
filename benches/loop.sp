fennel-drive loop bench: current-loop gain by Tian's probe in the output lead
.include ../cells/fennel_drive.spice
.include fixture.inc

* the top level, opened between fennel_out and the node joining Rf and the sense input
Xbias vdd 0 iref pd pdb bpt bns bnc bpc fennel_bias
Xdda vdd 0 inp inn out iout gp gn bpt bns bnc bpc pd fa fb fennel_dda
Xout vdd 0 gp gn drv pd pdb bpt bns fennel_out
Xrf out iout 0 fennel_rf
Xservo vdd 0 iout ret fa fb bpt pd fennel_servo
Vpd pd 0 0

* Tian probe: drv is the driver side, out the load side
vprobe out drv dc 0 ac 1
iprobe 0 out dc 0 ac 0

* electrode load
Rl iout ret {rload}
Cl iout ret 10p

.control
alterparam vamp = 0
reset
save v(out) i(vprobe)
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 50 1k 10g
let vx = v(out)
let ix = i(vprobe)
wrdata loop_v.dat vx ix

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1k 10g
let vx = v(out)
let ix = i(vprobe)
wrdata loop_i.dat vx ix
.endc
.end
