fennel-drive blocking bench: settled V(iout) behind 1 uF and a 100 kohm bleed at full drive, 20 uA of DC error
.include ../cells/fennel_drive.spice
.include fixture.inc

* the top level, with the servo's sense gate fed through a probe source
Xbias vdd 0 iref pd pdb bpt bns bnc bpc fennel_bias
Xdda vdd 0 inp inn out iout gp gn bpt bns bnc bpc pd fa fb fennel_dda
Xout vdd 0 gp gn out pd pdb bpt bns fennel_out
Xrf out iout 0 fennel_rf
Xservo vdd 0 sense ret fa fb bpt pd fennel_servo
Vpd pd 0 0
Vinj sense iout dc 0 ac 1

* added output DC error
Ioff 0 iout dc 0

* electrode behind its blocking capacitor, bleed to vret
Cb iout elec 1u
Rb iout ret 100k
Rl elec ret {rload}
Cl elec ret 10p

* Newton does not converge with iout held only by the bleed. The feed holds iout at vret + vfeed
* while the vfeed that draws no current is found, which is the settled state with quiet input, and
* the run starts from that state. Its 1 kH choke is a short at DC, 3 Mohm at 500 kHz and passes
* under 1 nA of the slow drift over the run. Rhold holds iout for the AC run and is then opened.
* Each sweep starts 50 mV on the far side of vret, because meas misses a crossing in a sweep's
* first step.
Vfeed feed ret dc 0
Lfeed feed iout 1000
Rhold feed iout 1

* The servo's slow node settles on currents of tens of nA, and with the default 1 pA Newton
* misses the settled states now and then. 0.1 nA there is 0.1 mV at the sense input.
.option abstol=1e-10

.control
save v(iout) v(ret) v(rta) v(sense) i(vfeed)
set wr_singlescale
set wr_vecnames

* set the input for 1 mA p-p through the Rf of this corner
op
let rf_op = (v(rta) - v(ret)) / 0.5e-3
let amp = 0.25e-3 * rf_op
alterparam vamp = $&amp
reset

* +20 uA: settled state with quiet input
alter ioff dc = 20e-6
dc vfeed -0.05 0.1 0.002
meas dc quiet_pos_v when i(vfeed)=0
let quiet_mv = 1000 * quiet_pos_v
echo "quiet_pos_mv = $&quiet_mv"
set quiet = $&quiet_pos_v

* +20 uA: servo admittance there, from the sense gate to the current the driver draws from iout
alter vfeed dc = $quiet
ac dec 10 0.1 10k
let ys = -i(vfeed) / v(sense)
wrdata blocking_pos_ys.dat ys
alter rhold = 1e12

* +20 uA: the run at full drive from the settled state
tran 40n 0.5m 0 40n
let viout = v(iout)
let vr = v(ret)
let ierr = 0 * vr + @ioff[dc]
let rb = 0 * vr + @rb[resistance]
let rl = 0 * vr + @rl[resistance]
let cb = 0 * vr + @cb[capacitance]
wrdata blocking_pos.dat viout vr ierr rb rl cb

* -20 uA: settled state with quiet input
alter ioff dc = -20e-6
alter rhold = 1
dc vfeed 0.05 -0.1 -0.002
meas dc quiet_neg_v when i(vfeed)=0
let quiet_mv = 1000 * quiet_neg_v
echo "quiet_neg_mv = $&quiet_mv"
set quiet = $&quiet_neg_v

* -20 uA: servo admittance there, from the sense gate to the current the driver draws from iout
alter vfeed dc = $quiet
ac dec 10 0.1 10k
let ys = -i(vfeed) / v(sense)
wrdata blocking_neg_ys.dat ys
alter rhold = 1e12

* -20 uA: the run at full drive from the settled state
tran 40n 0.5m 0 40n
let viout = v(iout)
let vr = v(ret)
let ierr = 0 * vr + @ioff[dc]
let rb = 0 * vr + @rb[resistance]
let rl = 0 * vr + @rl[resistance]
let cb = 0 * vr + @cb[capacitance]
wrdata blocking_neg.dat viout vr ierr rb rl cb
.endc
.end
