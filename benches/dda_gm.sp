fennel-drive dda_gm bench: Gm1 of the DDA into the output stage's gates
.include ../cells/fennel_drive.spice
.include fixture.inc

* DDA biased by fennel_bias, its gp and gn currents read on their way into fennel_out
Xbias vdd 0 iref pd pdb bpt bns bnc bpc fennel_bias
Xdda vdd 0 inp inn sense ret gp gn bpt bns bnc bpc pd fa fb fennel_dda
Vagp gp gpl 0
Vagn gn gnl 0
Xout vdd 0 gpl gnl drv pd pdb bpt bns fennel_out
Vpd pd 0 0

* output stage into Rf and the electrode load
Xrf drv elec 0 fennel_rf
Rl elec ret {rload}
Cl elec ret 10p

* The sense pair's out input follows drv below a microhertz, so the loop sets the operating
* point, and is held still at the measuring frequency. Its iout input sits at vret.
Rhold drv sense 1meg
Chold sense 0 1

* The gates are held still at the measuring frequency too, so the DDA's own capacitance on gp
* and gn takes none of the current. The second run frees them, for the current into the gates alone.
Cgp gpl 0 1
Cgn gnl 0 1

.control
save i(vagp) i(vagn) v(inp) v(inn)
alter vsp acmag = 0.5
alter vsn acmag = 0.5
ac lin 1 1meg 1meg
let gm1_ms = 1e3 * mag(-(i(vagp) + i(vagn)) / (v(inp) - v(inn)))
let gm1_phase_deg = 180 / pi * cph(-(i(vagp) + i(vagn)) / (v(inp) - v(inn)))
print gm1_ms gm1_phase_deg

alter cgp capacitance = 1e-21
alter cgn capacitance = 1e-21
ac lin 1 1meg 1meg
let gm1_gates_ms = 1e3 * mag(-(i(vagp) + i(vagn)) / (v(inp) - v(inn)))
print gm1_gates_ms
.endc
.end
