fennel-drive blocking bench: electrode behind a 1 uF series capacitor with a 100 kohm bleed
.include ../cells/fennel_drive.spice
.include fixture.inc

Xdut vdd 0 inp inn iout ret iref pd fennel_drive
Vpd pd 0 0

* offset current standing in for the permitted 20 uA output DC error
Ioff 0 iout dc 0

* electrode behind its blocking capacitor, bleed to vret
Cb iout elec 1u ic=0
Rb iout ret 100k
Rl elec ret {rload}
Cl elec ret 10p

* start the drift run with the capacitor uncharged and iout at vret
.ic v(iout)=1.0 v(elec)=1.0

.control
alterparam vamp = 0
reset
save v(iout)

* drift over 1 ms from V(iout) = vret
tran 1u 1m 0 1u
let viout = v(iout)
set wr_singlescale
set wr_vecnames
wrdata blocking.dat viout

* settled shift at 20 uA of either sign, the bleed raised from 500 ohm so the sweep follows the working state
alter ioff dc = 20e-6
dc rb 500 100k 500
let last = length(v(iout)) - 1
let shift_pos = 1000 * (v(iout)[$&last] - 1.0)
echo "shift_pos_mv = $&shift_pos"
alter ioff dc = -20e-6
dc rb 500 100k 500
let last = length(v(iout)) - 1
let shift_neg = 1000 * (v(iout)[$&last] - 1.0)
echo "shift_neg_mv = $&shift_neg"
.endc
.end
