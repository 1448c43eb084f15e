fennel-drive pdleak bench: iout leakage and impedance in power-down
.include ../cells/fennel_drive.spice
.include fixture.inc

Xdut vdd 0 inp inn iout ret iref pd fennel_drive
Vpd pd 0 {vdd}

* source at iout in place of the load
Vx iout 0 dc 1.0 ac 1

.control
save i(vx) v(iout)

* leakage across the supply range
let vtop = @vsup[dc]
dc vx 0 $&vtop 0.02
let iout = i(vx)
set wr_singlescale
set wr_vecnames
wrdata pdoff_dc.dat iout

* impedance at vret
alter @vx[dc] = 1.0
ac dec 20 1k 1g
let viout = v(iout)
let iiout = -i(vx)
wrdata pdoff_ac.dat viout iiout
.endc
.end
