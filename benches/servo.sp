fennel-drive servo bench: servo admittance, noise and the servo loop behind a 1 uF blocking capacitor
.include ../cells/fennel_drive.spice
.include fixture.inc

* the top level, with the servo's sense gate fed through the probe source
Xbias vdd 0 iref pd pdb bpt bns bnc bpc fennel_bias
Xdda vdd 0 inp inn out iout gp gn bpt bns bnc bpc pd fa fb fennel_dda
Xout vdd 0 gp gn out pd pdb bpt bns fennel_out
Xrf out iout 0 fennel_rf
Vservo vdd vservo 0
Xservo vservo 0 sense ret sa sb bpt pd fennel_servo
Vsa fa sa 0
Vsb fb sb 0
Vpd pd 0 0

* voltage probe in series with the sense gate, exact because the gate draws no current
Vinj sense iout dc 0 ac 1

* iout held at vret while Ys and the noise are taken, opened for the loop cases
Vh iout hold 0
Rhold hold ret 1m
Hn nout 0 vh 1

* DC feed for the loop cases. Newton does not converge with iout held only by the bleed or not
* at all, so the 1 GH choke holds iout at vret + vfeed for the operating point, at the vfeed that
* draws no current, and is open in AC.
Vfeed feed ret dc 0
Lfeed feed iout 1e9

* The servo's slow node settles on currents of tens of nA, and with the default 1 pA Newton
* misses its operating point now and then. 0.1 nA there is 0.1 mV at the sense input.
.option abstol=1e-10

* electrode behind its blocking capacitor, bleed to vret
Cb iout elec 1u
Rl elec ret 100
Cl elec ret 10p
Rb iout ret 100k

.control
alterparam vamp = 0
reset
save v(iout) v(sense) i(vh) i(vservo) i(vfeed) i(vsa) i(vsb)
set wr_singlescale
set wr_vecnames

* servo supply current
op
let idd_servo = 1e6 * i(vservo)
echo "servo_idd_ua = $&idd_servo"

* transadmittance from the sense gate to the output current
ac dec 20 0.1 10meg
let ys = -i(vh) / v(sense)
let ys_mag = mag(ys)
let ys_re = real(ys)
let ys_im = imag(ys)
meas ac g0 find ys_re at=1
let half_power = g0 / sqrt(2)
meas ac fp_hz when ys_mag=half_power
meas ac ys500_re find ys_re at=500e3
meas ac ys500_im find ys_im at=500e3
let g0_ms = 1e3 * g0
let ys500_re_us = 1e6 * ys500_re
let ys500_im_us = 1e6 * ys500_im
echo "g0_ms = $&g0_ms"
echo "ys500_re_us = $&ys500_re_us"
echo "ys500_im_us = $&ys500_im_us"
wrdata servo_ys.dat ys

* servo loop gain on each electrode, with the hold opened
alter rhold = 1e12

* 100 ohm electrode, no bleed
alter rb = 1e12
dc vfeed -0.02 0.02 0.001
meas dc null_r100_v when i(vfeed)=0
alter vfeed dc = $&null_r100_v
ac dec 20 0.1 10meg
let vx = v(iout)
let vs = v(sense)
wrdata servo_r100.dat vx vs

* 100 ohm electrode and the bleed
alter rb = 100k
dc vfeed -0.02 0.02 0.001
meas dc null_r100_bleed_v when i(vfeed)=0
alter vfeed dc = $&null_r100_bleed_v
ac dec 20 0.1 10meg
let vx = v(iout)
let vs = v(sense)
wrdata servo_r100_bleed.dat vx vs

* 500 ohm electrode, no bleed
alter rl = 500
alter rb = 1e12
dc vfeed -0.02 0.02 0.001
meas dc null_r500_v when i(vfeed)=0
alter vfeed dc = $&null_r500_v
ac dec 20 0.1 10meg
let vx = v(iout)
let vs = v(sense)
wrdata servo_r500.dat vx vs

* 500 ohm electrode and the bleed
alter rb = 100k
dc vfeed -0.02 0.02 0.001
meas dc null_r500_bleed_v when i(vfeed)=0
alter vfeed dc = $&null_r500_bleed_v
ac dec 20 0.1 10meg
let vx = v(iout)
let vs = v(sense)
wrdata servo_r500_bleed.dat vx vs

* electrode open, the bleed alone
alter rl = 1e12
alter rb = 100k
dc vfeed -0.02 0.02 0.001
meas dc null_bleed_v when i(vfeed)=0
alter vfeed dc = $&null_bleed_v
ac dec 20 0.1 10meg
let vx = v(iout)
let vs = v(sense)
wrdata servo_bleed.dat vx vs

* sign and range of the injection with iout far out, swept out from vret so Newton follows the state
alter rb = 1e12
dc vfeed 0 1.2 0.02
let inject = -5e5 * (i(vsa) - i(vsb))
let drive = 1e6 * i(vfeed)
meas dc inject_high_ua find inject at=1.2
meas dc idrv_high_ua find drive at=1.2
dc vfeed 0 -0.7 -0.02
let inject = -5e5 * (i(vsa) - i(vsb))
let drive = 1e6 * i(vfeed)
meas dc inject_low_ua find inject at=-0.7
meas dc idrv_low_ua find drive at=-0.7

* output noise at 500 kHz with iout held, every device's share kept for the post script,
* written from the density plot that the noise analysis leaves current
alter vfeed dc = 0
alter rb = 100k
alter rhold = 1m
save all
noise v(nout) vinj lin 1 500k 500k 1
set filetype=ascii
write servo_noise.raw
.endc
.end
