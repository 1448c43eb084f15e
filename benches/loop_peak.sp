fennel-drive loop bench at the peaks: current-loop gain with the output held at each peak of full drive
.include ../cells/fennel_drive.spice
.include fixture.inc

* the top level, opened between fennel_out and the node joining Rf and the sense input
* The servo senses vret on both gates, so it leaves the DC output current of the peak alone.
Xbias vdd 0 iref pd pdb bpt bns bnc bpc fennel_bias
Xdda vdd 0 inp inn out iout gp gn bpt bns bnc bpc pd fa fb fennel_dda
Xout vdd 0 gp gn drv pd pdb bpt bns fennel_out
Xrf out iout 0 fennel_rf
Xservo vdd 0 ret ret fa fb bpt pd fennel_servo
Vpd pd 0 0

* Tian probe: drv is the driver side, out the load side
vprobe out drv dc 0 ac 1
iprobe 0 out dc 0 ac 0

* electrode load, with an ammeter for the held current
Vm iout load 0
Rl load ret {rload}
Cl load ret 10p

.control
* At ss with bcs passives the held points reach their operating point only by ngspice's transient
* fallback, whose default 100 ns step stopped on a too small time step, so it takes 10 ns steps.
optran 1 1 1 10n 10u 0
alterparam vamp = 0
reset
set wr_singlescale
set wr_vecnames

* Rf at this corner, for a held input of exactly +-0.5 mA times Rf
op
let rf_op = (v(rta) - v(ret)) / 0.5e-3
let high = 0.25e-3 * rf_op
let low = -high
set hold_pos = $&high
set hold_neg = $&low

* positive peak, then negative peak; shell variables outlive the plots that each analysis opens
* The sine's offset carries the hold too, because ngspice's transient fallback for the operating
* point takes the sources' transient values.
set peak = pos
foreach hold $hold_pos $hold_neg
  alter vsp dc = $hold
  alter vsn dc = $hold
  alter @vsp[sin] = [ $hold 0 5e5 ]
  alter @vsn[sin] = [ $hold 0 5e5 ]

  * held current, written beside each sweep for the post script
  op
  let ihold = i(vm) * 1e6
  echo "ihold_{$peak}_ua = $&ihold"
  set held = $&ihold

  * voltage injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 50 1k 10g
  let vx = v(out)
  let ix = i(vprobe)
  let held = real(0 * vx) + $held
  wrdata loop_{$peak}_v.dat vx ix held

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 50 1k 10g
  let vx = v(out)
  let ix = i(vprobe)
  wrdata loop_{$peak}_i.dat vx ix
  set peak = neg
end
.endc
.end
