* fennel_servo electrode DC servo

.subckt fennel_servo vdd vss iout vret fa fb bpt pd

* sense pair, one tail split by two equal resistors, so the tail's own mismatch and noise are common mode
XTS ts bpt vdd vdd sg13_hv_pmos w=2.06u l=2.5u ng=1 $ 0.8 uA
XRS1 ts s1 vss rppd w=0.5u l=1945.88u $ 1 Mohm, It R = 0.8 V keeps the pair linear at 0.3 V
XRS2 ts s2 vss rppd w=0.5u l=1945.88u $ twin of XRS1
XS1 sm iout s1 s1 sg13_hv_pmos w=10u l=2u ng=1 $ gm/ID 17, own well, bootstrapped gate keeps iout light
XS2 slow vret s2 s2 sg13_hv_pmos w=10u l=2u ng=1 $ twin of XS1, the only gate on vret

* sense mirror, stacks of six for matching at 0.4 uA
XMD1 sm sm md1 vss sg13_hv_nmos w=4u l=5u ng=1 $ gm/ID 7, six in series act as one 30 um long
XMD2 md1 sm md2 vss sg13_hv_nmos w=4u l=5u ng=1
XMD3 md2 sm md3 vss sg13_hv_nmos w=4u l=5u ng=1
XMD4 md3 sm md4 vss sg13_hv_nmos w=4u l=5u ng=1
XMD5 md4 sm md5 vss sg13_hv_nmos w=4u l=5u ng=1
XMD6 md5 sm vss vss sg13_hv_nmos w=4u l=5u ng=1
XMO1 slow sm mo1 vss sg13_hv_nmos w=4u l=5u ng=1 $ output stack, twin of the diode stack
XMO2 mo1 sm mo2 vss sg13_hv_nmos w=4u l=5u ng=1
XMO3 mo2 sm mo3 vss sg13_hv_nmos w=4u l=5u ng=1
XMO4 mo3 sm mo4 vss sg13_hv_nmos w=4u l=5u ng=1
XMO5 mo4 sm mo5 vss sg13_hv_nmos w=4u l=5u ng=1
XMO6 mo5 sm vss vss sg13_hv_nmos w=4u l=5u ng=1

* null reference, 0.12 V above a copy of the sense mirror diode to centre slow in its range
XTR ref bpt vdd vdd sg13_hv_pmos w=2.575u l=2.5u ng=1 $ 1 uA
XRR ref rd vss rppd w=0.5u l=233.27u $ 120 kohm
XRD1 rd rd rd1 vss sg13_hv_nmos w=10u l=5u ng=1 $ 2.5 times the sense diode's width and current
XRD2 rd1 rd rd2 vss sg13_hv_nmos w=10u l=5u ng=1
XRD3 rd2 rd rd3 vss sg13_hv_nmos w=10u l=5u ng=1
XRD4 rd3 rd rd4 vss sg13_hv_nmos w=10u l=5u ng=1
XRD5 rd4 rd rd5 vss sg13_hv_nmos w=10u l=5u ng=1
XRD6 rd5 rd vss vss sg13_hv_nmos w=10u l=5u ng=1

* slow node, top plate on slow so the bottom plate's substrate capacitance sits on ref
XC slow ref cap_cmim w=141.4u l=141.4u $ 30 pF, fp = Gleak/(2 pi C)

* leak pair, a 1/8 replica of the injection pair, so G0 holds over the injection's range
XTL tl bpt vdd vdd sg13_hv_pmos w=3.86u l=2.5u ng=1 $ 1.5 uA
XRL1 tl l1 vss rppd w=0.5u l=622.50u $ 320 kohm, 8 times XRJ1
XRL2 tl l2 vss rppd w=0.5u l=622.50u $ twin of XRL1
XL1 la slow l1 l1 sg13_hv_pmos w=3.5u l=1u ng=1 $ 1/8 of XJ1
XL2 lb ref l2 l2 sg13_hv_pmos w=3.5u l=1u ng=1 $ 1/8 of XJ2

* leak output divided by 32, one side stealing from the sense diode so no PMOS mirror is needed
XLA la la vss vss sg13_hv_nmos w=32u l=5u ng=32 $ 32 units of XLC
XLB lb lb vss vss sg13_hv_nmos w=32u l=5u ng=32
XLC sm la vss vss sg13_hv_nmos w=1u l=5u ng=1 $ gm/ID 18 at 31 nA, drain near slow like XLD's
XLD slow lb vss vss sg13_hv_nmos w=1u l=5u ng=1

* injection pair, drains on the folding nodes
XTJ tj bpt vdd vdd sg13_hv_pmos w=30.9u l=2.5u ng=1 $ 12 uA
XRJ1 tj j1 vss rppd w=0.5u l=77.57u $ 40 kohm
XRJ2 tj j2 vss rppd w=0.5u l=77.57u $ twin of XRJ1
XJ1 fa slow j1 j1 sg13_hv_pmos w=28u l=1u ng=2 $ gm/ID 13 at 6 uA, short for little drain capacitance on fa
XJ2 fb ref j2 j2 sg13_hv_pmos w=28u l=1u ng=2 $ twin of XJ1

* power-down holds slow at its null and grounds every tail
XQ1 slow pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XQ2 ref pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XQ3 ts pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XQ4 tl pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XQ5 tj pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* estimated wire loads
XW1 iout vss cparasitic c=5f
XW2 fa vss cparasitic c=10f
XW3 fb vss cparasitic c=10f
XW4 ref vss cparasitic c=500f $ mostly the bottom plate of XC
XW5 slow vss cparasitic c=20f
XW6 sm vss cparasitic c=5f
XW7 la vss cparasitic c=3f
XW8 lb vss cparasitic c=3f
.ends fennel_servo
