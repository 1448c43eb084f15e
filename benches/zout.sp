fennel-drive zout bench: output impedance with quiet inputs and no load
.include ../cells/fennel_drive.spice
.include fixture.inc

Xdut vdd 0 inp inn iout ret iref pd fennel_drive
Vpd pd 0 0

* AC source in place of the load, holding iout at vret
Vz iout ret dc 0 ac 1

.control
alterparam vamp = 0
reset
save v(iout) i(vz)
ac dec 20 1k 1g
let viout = v(iout)
let iiout = -i(vz)
set wr_singlescale
set wr_vecnames
wrdata zout.dat viout iiout
.endc
.end
