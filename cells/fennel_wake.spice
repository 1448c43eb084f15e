* fennel_wake wake sequencer

.subckt fennel_wake vdd vss inp inn pdb bns hold holdb

* hold timer
* The timer runs from the sink bias, the last line to settle, because the folded cascode drives gn
* high while its sinks are still off. hold keeps fennel_out's clamps on until the timer has run down.
XT1 timer pdb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 $ precharge in power-down
XT2 timer bns vss vss sg13_hv_nmos w=1.4u l=3u ng=1 $ 1/14 of a sink finger, 1.4 uA
XCT timer vss cap_cmim w=25.8u l=25.8u $ 1 pF, about 1 us from the sinks coming up to the release

* hold buffer
XB1 timerb timer vdd vdd sg13_hv_pmos w=2u l=2u ng=1 $ long, since the ramp crosses slowly
XB2 timerb timer vss vss sg13_hv_nmos w=1u l=2u ng=1
XB3 hold timerb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XB4 hold timerb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XB5 holdb hold vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XB6 holdb hold vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* fade timer, started by the release
XF1 fade pdb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 $ precharge in power-down
XF2 fade timerb fs vss sg13_hv_nmos w=1u l=0.5u ng=1
XF3 fs bns vss vss sg13_hv_nmos w=1.4u l=3u ng=1 $ twin of XT2
XF4 fs hold vss vss sg13_hv_nmos w=1u l=0.5u ng=1 $ no floating node between XF2 and XF3 while held
XCF fade vss cap_cmim w=31.6u l=31.6u $ 1.5 pF

* input shunt
* The shunt holds the DDA's input near zero while the output is released, so the loop closes on a
* small command and is never wound up, and then opens slowly as fade runs down.
XS1 inp fade sh vss sg13_hv_nmos w=40u l=0.5u ng=4
XS2 sh pdb inn vss sg13_hv_nmos w=40u l=0.5u ng=4 $ open in power-down, so the source is not loaded

* estimated wire loads
XW1 timer vss cparasitic c=5f
XW2 fade vss cparasitic c=5f
XW3 hold vss cparasitic c=20f
XW4 holdb vss cparasitic c=20f
XW5 sh vss cparasitic c=5f
.ends fennel_wake
