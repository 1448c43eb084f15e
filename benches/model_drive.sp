fennel-drive model bench, Verilog-A: the calibrated model on the transistors' Gm and Zout loads
.include @HEADER@
@MODEL@

.param vret=1.0 vcm=1.0

* shared supply, electrode return and input common mode
Vsup vdd 0 {vdd}
Vret ret 0 {vret}
Vcm cm 0 {vcm}
Vpd pd 0 0

* B: driven through 1 kohm per input, into 500 ohm and 10 pF
Vb_sp b_sp cm dc 0 ac 0.5
Vb_sn cm b_sn dc 0 ac 0.5
Rb_p b_sp b_inp 1k
Rb_n b_sn b_inn 1k
Ib vdd b_iref 10u
Nb vdd 0 b_inp b_inn b_iout ret b_iref pd fennel_drive_model
Vb_m b_iout b_load 0
Rb b_load ret 500
Cb b_load ret 10p

* D: output impedance, iout held at vret by the AC source
Id vdd d_iref 10u
Nd vdd 0 cm cm d_iout ret d_iref pd fennel_drive_model
Vd_z d_iout ret dc 0 ac 1

.control
pre_osdi @OSDI@
op
ac lin 1 1k 1k
let gm_1k_ms = 1e3 * mag(i(vb_m) / (v(b_inp) - v(b_inn)))
let zout_1k_kohm = 1e-3 * mag(v(d_iout) / i(vd_z))
echo "compare gm_1k_ms = $&gm_1k_ms"
echo "compare zout_1k_kohm = $&zout_1k_kohm"
ac lin 1 500k 500k
let gm_500k_ms = 1e3 * mag(i(vb_m) / (v(b_inp) - v(b_inn)))
let zout_500k_kohm = 1e-3 * mag(v(d_iout) / i(vd_z))
echo "compare gm_500k_ms = $&gm_500k_ms"
echo "compare zout_500k_kohm = $&zout_500k_kohm"
.endc
.end
