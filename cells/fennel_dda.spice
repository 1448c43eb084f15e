* fennel_dda differential difference amplifier

.subckt fennel_dda vdd vss inp inn out iout gp gn bpt bns bnc bpc pd fa fb

* input pair tails, 8 fingers of 20 uA each
XT1 s1 bpt vdd vdd sg13_hv_pmos w=412u l=2.5u ng=8 $ gm/ID 7, saturated below 0.25 V, long against L mismatch
XT2 s2 bpt vdd vdd sg13_hv_pmos w=412u l=2.5u ng=8 $ twin of XT1

* input pair, each in its own n-well tied to its source
XI1 fb inp s1 s1 sg13_hv_pmos w=185u l=0.5u ng=10 $ gm/ID 10.3 keeps Vsg low, 2/gm small beside Rdeg
XI2 fa inn s2 s2 sg13_hv_pmos w=185u l=0.5u ng=10 $ twin of XI1
XR1 s1 s2 vss rppd w=2u l=52.19u $ 6.8 kohm, It Rdeg near 1.1 V keeps the pair linear at 0.55 V peak

* sense pair tails
XT3 s3 bpt vdd vdd sg13_hv_pmos w=412u l=2.5u ng=8 $ twin of XT1, headroom set at the positive peak of out
XT4 s4 bpt vdd vdd sg13_hv_pmos w=412u l=2.5u ng=8 $ twin of XT1

* sense pair, drains crossed against the input pair
XS1 fa out s3 s3 sg13_hv_pmos w=185u l=0.5u ng=10 $ twin of XI1, own well so out moves no threshold
XS2 fb iout s4 s4 sg13_hv_pmos w=185u l=0.5u ng=10 $ twin of XI1, gate is part of the load on iout
XR2 s3 s4 vss rppd w=2u l=52.19u $ equal to XR1, since their ratio sets Gm

* lead capacitors across Rdeg, each in two halves turned opposite ways so both sources see one plate
XCZ1A s1 s2 cap_cmim w=8.75u l=8.75u $ Cz 0.23 pF, zero near 100 MHz returns the folding nodes' phase
XCZ1B s2 s1 cap_cmim w=8.75u l=8.75u
XCZ2A s3 s4 cap_cmim w=8.75u l=8.75u $ equal to the input pair's, so the zero cancels in the closed-loop Gm
XCZ2B s4 s3 cap_cmim w=8.75u l=8.75u

* folding sinks, 23 fingers of 20 uA
XK1 fa bns vss vss sg13_hv_nmos w=448.5u l=3u ng=23 $ gm/ID 7, Vdsat 0.24 V, so fb sits low enough to leave XC2 saturated below gn
XK2 fb bns vss vss sg13_hv_nmos w=448.5u l=3u ng=23 $ twin of XK1

* folded cascode
XC1 ma bnc fa vss sg13_hv_nmos w=244u l=1u ng=8 $ gm/ID 14 at 140 uA, the folding pole sits above 2x crossover; 1 um for equal drain conductance
XC2 gn bnc fb vss sg13_hv_nmos w=244u l=1u ng=8 $ twin of XC1, drain at gn only 0.3 V above fb

* cascoded mirror, diode side on fa
XM1 m1 ma vdd vdd sg13_hv_pmos w=162u l=1u ng=4 $ gm/ID 7.5 at 140 uA, L of 1 um for matching
XM2 m2 ma vdd vdd sg13_hv_pmos w=162u l=1u ng=4 $ twin of XM1
XP1 ma bpc m1 vdd sg13_hv_pmos w=116u l=0.5u ng=4 $ gm/ID 9, wide-swing cascode, ma ties to XM1 gate
XP2 gp bpc m2 vdd sg13_hv_pmos w=116u l=0.5u ng=4 $ twin of XP1, leaves gp 0.5 V below vdd

* power-down pulls the pair sources and folding nodes low, so no node floats
XQ1 s1 pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 $ minimum, adds under 2 fF
XQ2 s2 pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XQ3 s3 pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XQ4 s4 pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XQ5 fa pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XQ6 fb pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XQ7 ma pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 $ mirror gate, else held only by leakage with both cascodes off
.ends fennel_dda
