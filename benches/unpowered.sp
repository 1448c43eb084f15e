fennel-drive unpowered bench: the electrode network against the supply pins, with vdd at 0 V and rising
.include ../cells/fennel_drive.spice

Xdut vdd vss inp inn iout ret iref pd fennel_drive

* supply at ramp times the corner's vdd, ammeters on both supply pins, pd tied to the supply so
* it stays asserted
Vramp ramp 0 0
Esup sup 0 ramp 0 {vdd}
Vidd sup vdd 0
Viss 0 vss 0
Vpd sup pd 0
Riref iref 0 10meg
Vcm cm 0 1.0
Rsp cm inp 1k
Rsn cm inn 1k

* electrode network at its return voltage, 500 ohm to iout
Vret ret 0 1.0
Rl iout ret 500

.control
save i(vidd) i(viss) v(iout) v(ret)

* vdd at 0 V, electrode swept from -1 V to 3.3 V
dc vret -1.0 3.3 0.05
let idd_ua = 1e6 * i(vidd)
let iss_ua = -1e6 * i(viss)
let iout_ua = 1e6 * (v(ret) - v(iout)) / 500
meas dc iout_1v_ua find iout_ua at=1.0
meas dc idd_1v_ua find idd_ua at=1.0
meas dc iout_3v_ua find iout_ua at=3.0
meas dc idd_3v_ua find idd_ua at=3.0
meas dc iout_neg_ua find iout_ua at=-1.0
meas dc iss_neg_ua find iss_ua at=-1.0

* electrode at 1.0 V, supply ramped to the corner's vdd with pd asserted
alter vret dc = 1.0
dc vramp 0 1 0.01
let iout_ua = 1e6 * (1.0 - v(iout)) / 500
let iout_abs = abs(iout_ua)
meas dc iout_ramp_ua max iout_abs
.endc
.end
