fennel-drive gm bench: Gm and THD at 1 mA p-p into 500 ohm
.include ../cells/fennel_drive.spice
.include fixture.inc

Xdut vdd 0 inp inn iout ret iref pd fennel_drive
Vpd pd 0 0

* electrode load
Vm iout load 0
Rl load ret {rload}
Cl load ret 10p

.control
* set the input for 1 mA p-p through the Rf of this corner
op
let rf_op = (v(rta) - v(ret)) / 0.5e-3
let amp = 0.25e-3 * rf_op
alterparam vamp = $&amp
reset

* name the saved vectors after reset, which drops the list
save v(inp) v(inn) i(vm) v(rta) v(ret)
tran 2n 40u 0 5n
let vin = v(inp) - v(inn)
let iout = i(vm)
let rf = (v(rta) - v(ret)) / 0.5e-3
set wr_singlescale
set wr_vecnames
wrdata gm.dat vin iout rf
.endc
.end
