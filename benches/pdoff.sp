fennel-drive pdoff bench: power-down asserted while driving 1 V p-p into 500 ohm
.include ../cells/fennel_drive.spice
.include fixture.inc

Xdut vdd 0 inp inn iout ret iref pd fennel_drive

* power-down asserted at 10 us, 10 ns edge through 1 kohm
Vpd pds 0 pwl(0 0 10u 0 10.01u {vdd})
Rpd pds pd 1k

* electrode load
Vm iout load 0
Rl load ret {rload}
Cl load ret 10p

.control
save i(vm) v(pd) v(iref)
tran 5n 14u 0 10n
let iout = i(vm)
let pd = v(pd)
let viref = v(iref)
set wr_singlescale
set wr_vecnames
wrdata pdoff.dat iout pd viref
.endc
.end
