fennel-drive drive bench: wake from power-down and drive 1 V p-p into 500 ohm
.include ../cells/fennel_drive.spice
.include fixture.inc

Xdut vdd 0 inp inn iout ret iref pd fennel_drive

* power-down released at {wake}, 10 ns edge through 1 kohm
.param wake=2u
Vpd pds 0 pwl(0 {vdd} {wake} {vdd} {wake+10n} 0)
Rpd pds pd 1k

* electrode load
Vm iout load 0
Rl load ret {rload}
Cl load ret 10p

.control
set wr_singlescale
set wr_vecnames

* wake as the sine crosses zero
save v(inp) v(inn) i(vm) v(rta) v(ret) v(pd) v(iref)
tran 5n 18u 0 10n
let vin = v(inp) - v(inn)
let iout = i(vm)
let rf = (v(rta) - v(ret)) / 0.5e-3
let pd = v(pd)
let viref = v(iref)
wrdata drive.dat vin iout rf pd viref

* wake at the positive peak of the sine, a quarter period later
alterparam wake = 2.5e-6
reset
save v(inp) v(inn) i(vm) v(rta) v(ret) v(pd) v(iref)
tran 5n 18u 0 10n
let vin = v(inp) - v(inn)
let iout = i(vm)
let rf = (v(rta) - v(ret)) / 0.5e-3
let pd = v(pd)
let viref = v(iref)
wrdata drive_peak.dat vin iout rf pd viref
.endc
.end
