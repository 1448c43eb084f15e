fennel-drive headroom bench: saturation margins at 1 mA p-p into 500 ohm
.include ../cells/fennel_drive.spice
.include fixture.inc

Xdut vdd 0 inp inn iout ret iref pd fennel_drive
Vpd pd 0 0

* electrode load
Vm iout load 0
Rl load ret {rload}
Cl load ret 10p

.control
* set the input for 1 mA p-p through the Rf of this corner
op
let rf_op = (v(rta) - v(ret)) / 0.5e-3
let amp = 0.25e-3 * rf_op
alterparam vamp = $&amp
reset

* name the saved vectors after reset, which drops the list
save v(rta) v(ret)
save @n.xdut.xdda.xt1.nsg13_hv_pmos[vds] @n.xdut.xdda.xt1.nsg13_hv_pmos[vdss]
save @n.xdut.xdda.xt2.nsg13_hv_pmos[vds] @n.xdut.xdda.xt2.nsg13_hv_pmos[vdss]
save @n.xdut.xdda.xt3.nsg13_hv_pmos[vds] @n.xdut.xdda.xt3.nsg13_hv_pmos[vdss]
save @n.xdut.xdda.xt4.nsg13_hv_pmos[vds] @n.xdut.xdda.xt4.nsg13_hv_pmos[vdss]
save @n.xdut.xdda.xk1.nsg13_hv_nmos[vds] @n.xdut.xdda.xk1.nsg13_hv_nmos[vdss]
save @n.xdut.xdda.xk2.nsg13_hv_nmos[vds] @n.xdut.xdda.xk2.nsg13_hv_nmos[vdss]
save @n.xdut.xout.xmn.nsg13_hv_nmos[vds] @n.xdut.xout.xmn.nsg13_hv_nmos[vdss]
tran 5n 12u 0 10n
let m_tail_in_p = abs(@n.xdut.xdda.xt1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xdda.xt1.nsg13_hv_pmos[vdss])
let m_tail_in_n = abs(@n.xdut.xdda.xt2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xdda.xt2.nsg13_hv_pmos[vdss])
let m_tail_sense_out = abs(@n.xdut.xdda.xt3.nsg13_hv_pmos[vds]) - abs(@n.xdut.xdda.xt3.nsg13_hv_pmos[vdss])
let m_tail_sense_iout = abs(@n.xdut.xdda.xt4.nsg13_hv_pmos[vds]) - abs(@n.xdut.xdda.xt4.nsg13_hv_pmos[vdss])
let m_sink_a = @n.xdut.xdda.xk1.nsg13_hv_nmos[vds] - @n.xdut.xdda.xk1.nsg13_hv_nmos[vdss]
let m_sink_b = @n.xdut.xdda.xk2.nsg13_hv_nmos[vds] - @n.xdut.xdda.xk2.nsg13_hv_nmos[vdss]
let m_mn = @n.xdut.xout.xmn.nsg13_hv_nmos[vds] - @n.xdut.xout.xmn.nsg13_hv_nmos[vdss]
set wr_singlescale
set wr_vecnames
wrdata headroom.dat m_tail_in_p m_tail_in_n m_tail_sense_out m_tail_sense_iout m_sink_a m_sink_b m_mn
.endc
.end
