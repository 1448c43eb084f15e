* fennel-drive bench fixture

.param vret=0.95 vcm=1.0 fsig=500k vamp=0.25 rload=500 itest=0.5m

* supply, with an ammeter on the IP's own pin
Vsup vsup 0 {vdd}
Vidd vsup vdd 0

* electrode return
Vret ret 0 {vret}

* differential input, 1 kohm source impedance on each side
Vcm cm 0 {vcm}
Vsp sp cm dc 0 sin(0 {vamp} {fsig})
Vsn cm sn dc 0 sin(0 {vamp} {fsig})
Rsp sp inp 1k
Rsn sn inn 1k

* reference current from a source referred to vdd
Iref vsup iref 10u
Rref vsup iref 10meg
Cref vsup iref 1p

* second Rf carrying a DC test current, for Rf at this corner
Irt 0 rta {itest}
Xrt rta ret 0 fennel_rf
