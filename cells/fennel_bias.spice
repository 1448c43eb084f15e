* fennel_bias bias distribution and power-down

.subckt fennel_bias vdd vss iref pd pdb bpt bns bnc bpc

* pd inverter
XV1 pdb pd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 $ twice XV2 for a centred threshold
XV2 pdb pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* reference diode, never switched so iref keeps flowing in power-down
XR0 iref iref vss vss sg13_hv_nmos w=16u l=2u ng=2 $ gm/ID 10 at 10 uA

* mirror gate line, cut in power-down
XS1 iref pdb ng vss sg13_hv_nmos w=2u l=0.5u ng=1 $ carries no DC current
XS2 ng pd vss vss sg13_hv_nmos w=2u l=0.5u ng=1

* tail bias, one tail finger at 20 uA
XN1 bpt ng vss vss sg13_hv_nmos w=32u l=2u ng=4 $ twice XR0, 20 uA
XD1 bpt bpt vdd vdd sg13_hv_pmos w=51.5u l=2.5u ng=1 $ one finger of a tail

* sink bias, one sink finger at 20 uA
XP2 bns bpt vdd vdd sg13_hv_pmos w=51.5u l=2.5u ng=1 $ one finger of a tail
XD2 bns bns vss vss sg13_hv_nmos w=19.5u l=3u ng=1 $ one finger of a sink

* NMOS cascode bias
XP3 bnc bpt vdd vdd sg13_hv_pmos w=51.5u l=2.5u ng=1 $ one finger of a tail
XD3 bnc bnc vss vss sg13_hv_nmos w=8u l=4u ng=1 $ gm/ID 4.4, Vgs 1.05 V puts fa and fb near 0.3 V, under gn by more than XC2's Vdsat

* PMOS cascode bias
XN4 bpc bns vss vss sg13_hv_nmos w=19.5u l=3u ng=1 $ one finger of a sink
XD4 bpc bpc vdd vdd sg13_hv_pmos w=12u l=2u ng=1 $ gm/ID 4, Vsg 1.14 V leaves the mirror 0.3 V

* power-down pulls every bias line to its off rail
XQ1 bpt pdb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XQ2 bpc pdb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XQ3 bns pd vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XQ4 bnc pd vss vss sg13_hv_nmos w=2u l=0.5u ng=1

* estimated wire loads of the bias lines, which run to both other blocks
XW1 bpt vss cparasitic c=30f
XW2 bns vss cparasitic c=30f
XW3 bnc vss cparasitic c=30f
XW4 bpc vss cparasitic c=30f
XW5 pd vss cparasitic c=20f
XW6 pdb vss cparasitic c=20f
.ends fennel_bias
