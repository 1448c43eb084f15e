fennel-drive idle bench: output DC current and supply current at zero input
.include ../cells/fennel_drive.spice
.include fixture.inc

Xdut vdd 0 inp inn iout ret iref pd fennel_drive
Vpd pd 0 0

* electrode load
Vm iout load 0
Rl load ret {rload}
Cl load ret 10p

.control
alterparam vamp = 0
reset
save i(vm) i(vidd)
tran 5n 4u 0 20n
let iout = i(vm)
let idd = i(vidd)
set wr_singlescale
set wr_vecnames
wrdata idle.dat iout idd
.endc
.end
