fennel-drive compliance bench: 1 mA p-p into 500 ohm with vret stepped from 0 to 3.0 V
.include ../cells/fennel_drive.spice
.include fixture.inc

Xdut vdd 0 inp inn iout ret iref pd fennel_drive
Vpd pd 0 0

* electrode load, returned to vret with the IP's vret pin
Vm iout load 0
Rl load ret {rload}
Cl load ret 10p

.control
* The levels near and above the top of the output range, where the loop saturates, reach their
* operating point only by ngspice's transient fallback. Its default 100 ns step stopped on a too
* small time step at ff_cold and vret = 2.75 V, so it takes 10 ns steps.
optran 1 1 1 10n 10u 0
set wr_singlescale
set wr_vecnames

* set the input for 1 mA p-p through the Rf of this corner
op
let rf_op = (v(rta) - v(ret)) / 0.5e-3
let amp = 0.25e-3 * rf_op
alterparam vamp = $&amp

* keep the fixture's vret, the nominal about which the window is searched
let nominal_vret = v(ret)
set nominal = $&nominal_vret

* hold each vret level from its own operating point and write one record per level,
* in 50 mV steps where the window's edges fall and 250 mV steps out to the ratings
foreach level 0 250 500 550 600 650 700 750 800 850 900 950 1000 1050 1100 1150 1200 1250 1300 1350 1400 1450 1500 1550 1600 1650 1700 1750 1800 1850 1900 1950 2000 2250 2500 2750 3000
  let volts = $level / 1000
  alterparam vret = $&volts
  reset
  save v(inp) v(inn) i(vm) v(rta) v(ret)
  tran 5n 12u 0 10n
  let vin = v(inp) - v(inn)
  let iout = i(vm)
  let rf = (v(rta) - v(ret)) / 0.5e-3
  let vret = v(ret)
  let nominal = 0 * vret + $nominal
  wrdata compliance_{$level}.dat vin iout rf vret nominal
end
.endc
.end
