fennel-drive rf bench: drawn Rf against the kit's rppd of the schematic's size
.include ../cells/fennel_drive.spice

.param vret=1.0 itest=0.5m rload=500
Vret ret 0 {vret}

* drawn Rf carrying the test current into the electrode load
Irf 0 out {itest}
Xrf out iout 0 fennel_rf
Rl iout ret {rload}
Cl iout ret 10p

* the schematic's device (w and l of XRf in fennel_rf) with the same current and load
Iref 0 ref_out {itest}
XRref ref_out ref_iout 0 rppd w=4u l=15.14u
Rlref ref_iout ret {rload}

.control
op
let rf_kohm = (v(out) - v(iout)) / @irf[dc] / 1e3
let rf_schematic_kohm = (v(ref_out) - v(ref_iout)) / @iref[dc] / 1e3
let rf_error_pct = 100 * (rf_kohm / rf_schematic_kohm - 1)
print rf_kohm rf_schematic_kohm rf_error_pct
.endc
.end
