fennel-drive model bench, transistors: the block runs that calibrate the model, and the comparison
.include @HEADER@
.include @NETLIST@

.param vret=1.0 vcm=1.0

* shared supply, electrode return and input common mode
Vsup vdd 0 {vdd}
Vret ret 0 {vret}
Vcm cm 0 {vcm}
Vpd pd 0 0

* sweep that drives the range copy's input and the servo copy's sense offset together
Vsw sw 0 dc 0

* Rf at this corner, from a drawn Rf carrying a DC test current
Irt 0 h_out 0.5m
Xh_rf h_out h_iout 0 fennel_rf
Rh h_iout ret 500

* A: current loop opened by Tian's probe between fennel_out and Rf, 500 ohm and 10 pF
Ia vdd a_iref 10u
Xa_bias vdd 0 a_iref pd a_pdb a_bpt a_bns a_bnc a_bpc fennel_bias
Xa_dda vdd 0 cm cm a_out a_iout a_gp a_gn a_bpt a_bns a_bnc a_bpc pd a_fa a_fb fennel_dda
Xa_out vdd 0 a_gp a_gn a_drv pd a_pdb a_bpt a_bns fennel_out
Xa_rf a_out a_iout 0 fennel_rf
Xa_servo vdd 0 a_iout ret a_fa a_fb a_bpt pd fennel_servo
Va_probe a_out a_drv dc 0 ac 1
Ia_probe 0 a_out dc 0 ac 0
Ra a_iout ret 500
Ca a_iout ret 10p

* B and C: the closed circuit driven through 1 kohm per input, into 500 and into 100 ohm with 10 pF
Vb_sp b_sp cm dc 0 ac 0.5
Vb_sn cm b_sn dc 0 ac 0.5
Rb_p b_sp b_inp 1k
Rb_n b_sn b_inn 1k
Ib vdd b_iref 10u
Xb_bias vdd 0 b_iref pd b_pdb b_bpt b_bns b_bnc b_bpc fennel_bias
Xb_dda vdd 0 b_inp b_inn b_out b_iout b_gp b_gn b_bpt b_bns b_bnc b_bpc pd b_fa b_fb fennel_dda
Xb_out vdd 0 b_gp b_gn b_out pd b_pdb b_bpt b_bns fennel_out
Xb_rf b_out b_iout 0 fennel_rf
Xb_servo vdd 0 b_iout ret b_fa b_fb b_bpt pd fennel_servo
Vb_m b_iout b_load 0
Rb b_load ret 500
Cb b_load ret 10p

Vc_sp c_sp cm dc 0 ac 0.5
Vc_sn cm c_sn dc 0 ac 0.5
Rc_p c_sp c_inp 1k
Rc_n c_sn c_inn 1k
Ic vdd c_iref 10u
Xc_bias vdd 0 c_iref pd c_pdb c_bpt c_bns c_bnc c_bpc fennel_bias
Xc_dda vdd 0 c_inp c_inn c_out c_iout c_gp c_gn c_bpt c_bns c_bnc c_bpc pd c_fa c_fb fennel_dda
Xc_out vdd 0 c_gp c_gn c_out pd c_pdb c_bpt c_bns fennel_out
Xc_rf c_out c_iout 0 fennel_rf
Xc_servo vdd 0 c_iout ret c_fa c_fb c_bpt pd fennel_servo
Rc c_iout ret 100
Cc c_iout ret 10p

* D: output impedance, iout held at vret by the AC source, with its own supply ammeter
Vd_dd vdd d_vdd 0
Id d_vdd d_iref 10u
Xd_bias d_vdd 0 d_iref pd d_pdb d_bpt d_bns d_bnc d_bpc fennel_bias
Xd_dda d_vdd 0 cm cm d_out d_iout d_gp d_gn d_bpt d_bns d_bnc d_bpc pd d_fa d_fb fennel_dda
Xd_out d_vdd 0 d_gp d_gn d_out pd d_pdb d_bpt d_bns fennel_out
Xd_rf d_out d_iout 0 fennel_rf
Xd_servo d_vdd 0 d_iout ret d_fa d_fb d_bpt pd fennel_servo
Vd_z d_iout ret dc 0 ac 1

* E: servo transadmittance from its sense gate, iout held at vret
Ie vdd e_iref 10u
Xe_bias vdd 0 e_iref pd e_pdb e_bpt e_bns e_bnc e_bpc fennel_bias
Xe_dda vdd 0 cm cm e_out e_iout e_gp e_gn e_bpt e_bns e_bnc e_bpc pd e_fa e_fb fennel_dda
Xe_out vdd 0 e_gp e_gn e_out pd e_pdb e_bpt e_bns fennel_out
Xe_rf e_out e_iout 0 fennel_rf
Xe_servo vdd 0 e_sense ret e_fa e_fb e_bpt pd fennel_servo
Ee_off e_mid e_iout sw 0 1.5
Ve_inj e_sense e_mid dc 0 ac 1
Ve_h e_iout ret 0

* F: Gm1 of the DDA, the sense input held still in AC. The gates are held still by 1 F each and
* the current is read in the holds, because read on its way into fennel_out's gates it would lose
* the share that the DDA's own capacitance on gp and gn takes (about 10% at 1 MHz).
Vf_sp f_sp cm dc 0 ac 0.5
Vf_sn cm f_sn dc 0 ac 0.5
Rf_p f_sp f_inp 1k
Rf_n f_sn f_inn 1k
If vdd f_iref 10u
Xf_bias vdd 0 f_iref pd f_pdb f_bpt f_bns f_bnc f_bpc fennel_bias
Xf_dda vdd 0 f_inp f_inn f_sense ret f_gp f_gn f_bpt f_bns f_bnc f_bpc pd f_fa f_fb fennel_dda
Xf_out vdd 0 f_gp f_gn f_drv pd f_pdb f_bpt f_bns fennel_out
Cf_gp f_gp f_gph 1
Vf_gp f_gph 0 0
Cf_gn f_gn f_gnh 1
Vf_gn f_gnh 0 0
Xf_rf f_drv f_elec 0 fennel_rf
Rf f_elec ret 500
Cf f_elec ret 10p
Rf_hold f_drv f_sense 1meg
Cf_hold f_sense 0 1

* J: out held by 1 F to a source and iout held at vret by another, inputs quiet. In the first
* run both are still and 1 A of AC shared between gp and gn gives the gates' admittance, with the
* DDA adding only its output admittance. In the second both carry 1 V, so Rf carries nothing and
* the current into iout is the admittance of the IP's own iout node.
Ij vdd j_iref 10u
Xj_bias vdd 0 j_iref pd j_pdb j_bpt j_bns j_bnc j_bpc fennel_bias
Xj_dda vdd 0 cm cm j_out j_iout j_gp j_gn j_bpt j_bns j_bnc j_bpc pd j_fa j_fb fennel_dda
Xj_out vdd 0 j_gp j_gn j_out pd j_pdb j_bpt j_bns fennel_out
Xj_rf j_out j_iout 0 fennel_rf
Xj_servo vdd 0 j_iout ret j_fa j_fb j_bpt pd fennel_servo
Vj_z j_iout ret dc 0 ac 0
Cj_hold j_out j_drive 1
Vj_drive j_drive 0 dc 0 ac 0
Ij_gp 0 j_gp dc 0 ac 0.5
Ij_gn 0 j_gn dc 0 ac 0.5

* K: admittance of out, 1 A of AC into it, the gates held still by 1 F each and the inputs quiet
Ik vdd k_iref 10u
Xk_bias vdd 0 k_iref pd k_pdb k_bpt k_bns k_bnc k_bpc fennel_bias
Xk_dda vdd 0 cm cm k_out k_iout k_gp k_gn k_bpt k_bns k_bnc k_bpc pd k_fa k_fb fennel_dda
Xk_out vdd 0 k_gp k_gn k_out pd k_pdb k_bpt k_bns fennel_out
Xk_rf k_out k_iout 0 fennel_rf
Xk_servo vdd 0 k_iout ret k_fa k_fb k_bpt pd fennel_servo
Rk k_iout ret 500
Ck k_iout ret 10p
Ck_gp k_gp 0 1
Ck_gn k_gn 0 1
Ik_out 0 k_out dc 0 ac 1

* G: output range, the input driven far out into 2 kohm returned to vret
Eg_sp g_sp cm sw 0 0.5
Eg_sn cm g_sn sw 0 0.5
Rg_p g_sp g_inp 1k
Rg_n g_sn g_inn 1k
Ig vdd g_iref 10u
Xg_bias vdd 0 g_iref pd g_pdb g_bpt g_bns g_bnc g_bpc fennel_bias
Xg_dda vdd 0 g_inp g_inn g_out g_iout g_gp g_gn g_bpt g_bns g_bnc g_bpc pd g_fa g_fb fennel_dda
Xg_out vdd 0 g_gp g_gn g_out pd g_pdb g_bpt g_bns fennel_out
Xg_rf g_out g_iout 0 fennel_rf
Xg_servo vdd 0 g_iout ret g_fa g_fb g_bpt pd fennel_servo
Rg g_iout ret 2k

* The servo's slow node settles on currents of tens of nA, so abstol is lowered as in the servo bench.
* With nine copies in one matrix, Newton misses the operating point at the cold corners, where the
* extracted DDAs' floating wiring nodes leave it singular. A 1 Tohm shunt on every node removes that,
* and is far below any admittance that the bench measures.
.option abstol=1e-10 rshunt=1e12

.control
set wr_singlescale
set wr_vecnames

* operating point: Rf, output offset and supply current with iout at vret
op
let rf_ohm = (v(h_out) - v(h_iout)) / 0.5e-3
let ios_a = -i(vd_z)
let iq_a = i(vd_dd)
echo "op rf_ohm = $&rf_ohm"
echo "op ios_a = $&ios_a"
echo "op iq_a = $&iq_a"

* small signal, voltage run of the probe
ac dec 20 0.1 10g
let vx = v(a_out)
wrdata model_loop_v.dat vx
let gm_in = v(b_inp) - v(b_inn)
let gm_out = i(vb_m)
let stage_x = (v(b_gp) + v(b_gn)) / 2
let stage_out = v(b_out)
wrdata model_load500.dat gm_in gm_out stage_x stage_out
let stage_x = (v(c_gp) + v(c_gn)) / 2
let stage_out = v(c_out)
wrdata model_load100.dat stage_x stage_out
let viout = v(d_iout)
let iiout = -i(vd_z)
wrdata model_zout.dat viout iiout
let ys = -i(ve_h) / (v(e_sense) - v(e_mid))
wrdata model_servo.dat ys
let gm1 = -(i(vf_gp) + i(vf_gn)) / (v(f_inp) - v(f_inn))
wrdata model_dda.dat gm1
let gate_y = 2 / (v(j_gp) + v(j_gn))
wrdata model_gates.dat gate_y
let out_y = 1 / v(k_out)
wrdata model_out.dat out_y

* current run of the probe, and iout moved with out
alter va_probe acmag = 0
alter ia_probe acmag = 1
alter ij_gp acmag = 0
alter ij_gn acmag = 0
alter vj_z acmag = 1
alter vj_drive acmag = 1
ac dec 20 0.1 10g
let ix = i(va_probe)
wrdata model_loop_i.dat ix
let iout_y = -i(vj_z)
wrdata model_iout.dat iout_y

* Gm into 500 ohm and Zout, at 1 kHz and 500 kHz exactly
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

* large signal: output range and servo range, each swept out from zero
dc vsw 0 0.8 0.02
let range_out = v(g_out)
let servo_out = -i(ve_h)
wrdata model_range_high.dat range_out servo_out
dc vsw 0 -0.8 -0.02
let range_out = v(g_out)
let servo_out = -i(ve_h)
wrdata model_range_low.dat range_out servo_out
.endc
.end
