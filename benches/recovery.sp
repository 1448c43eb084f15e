fennel-drive recovery bench: wake at 1 mA p-p behind a charged 1 uF blocking capacitor
.include ../cells/fennel_drive.spice
.include fixture.inc

.param vstart=2.0 stop=30m
.csparam stop_time = {stop}

Xdut vdd 0 inp inn iout ret iref pd fennel_drive

* power-down released at 2 us, 10 ns edge through 1 kohm
Vpd pds 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Rpd pds pd 1k

* electrode behind its blocking capacitor, bleed to vret
Vm iout load 0
Cb load elec 1u
Rb load ret 100k
Rl elec ret {rload}
Cl elec ret 10p

* start with the capacitor charged so that iout sits at vstart
.ic v(iout)={vstart} v(elec)={vret}

.control
* set the input for 1 mA p-p through the Rf of this corner
op
let rf_op = (v(rta) - v(ret)) / 0.5e-3
let amp = 0.25e-3 * rf_op
alterparam vamp = $&amp
reset

* name the saved vectors after reset, which drops the list
save v(inp) v(inn) i(vm) v(rta) v(ret) v(pd) v(iout)

* run for the bound set by stop, then resample on a 20 ns grid to keep the record small
tran 20n $&stop_time 0 20n
linearize

* take v(iout) first, since the node's own vector is named iout
let viout = v(iout)
let vin = v(inp) - v(inn)
let iout = i(vm)
let rf = (v(rta) - v(ret)) / 0.5e-3
let pd = v(pd)
let vret = v(ret)
set wr_singlescale
set wr_vecnames
wrdata recovery.dat vin iout rf pd viout vret
.endc
.end
