fennel-drive leadoff bench: electrode opened for 20 us at 1 mA p-p and reconnected
.include ../cells/fennel_drive.spice
.include fixture.inc

Xdut vdd 0 inp inn iout ret iref pd fennel_drive
Vpd pd 0 0

* lead capacitance at iout, electrode behind a bench switch
Vm iout load 0
Cl load ret 10p
Sel load elec link 0 electrode
Rl elec ret {rload}
.model electrode sw(vt=0.5 vh=0 ron=0.1 roff=1e12)

* electrode opened from 6.5 us to 26.5 us, reconnected at a peak of the command
Vlink link 0 pwl(0 1 6.5u 1 6.51u 0 26.5u 0 26.51u 1)

* The open electrode leaves iout on 10 pF alone, and its rail-to-rail edges stop ngspice with a
* time step too small at some corners unless the truncation error is held tighter.
.options trtol=1

.control
* set the input for 1 mA p-p through the Rf of this corner
op
let rf_op = (v(rta) - v(ret)) / 0.5e-3
let amp = 0.25e-3 * rf_op
alterparam vamp = $&amp
reset

* name the saved vectors after reset, which drops the list
save v(inp) v(inn) i(vm) v(rta) v(ret) v(link)
tran 5n 44u 0 10n

let vin = v(inp) - v(inn)
let iout = i(vm)
let rf = (v(rta) - v(ret)) / 0.5e-3
let link = v(link)
set wr_singlescale
set wr_vecnames
wrdata leadoff.dat vin iout rf link
.endc
.end
