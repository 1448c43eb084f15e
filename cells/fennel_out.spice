* fennel_out class-AB output stage

.subckt fennel_out vdd vss gp gn out pd pdb bpt bns

* output devices
XMP dp gp vdd vdd sg13_hv_pmos w=304u l=0.5u ng=16 $ gm/ID 9.5 at 320 uA quiescent, sources 0.5 mA peak
XMN out gn vss vss sg13_hv_nmos w=48u l=0.5u ng=16 $ gm/ID 5.6 at the 0.6 mA peak, its higher Vgs lifts gn and leaves XC2 saturated

* upward swing limit
* XMK stops out one body-affected NMOS threshold below vdd, just under the level where the sense tails
* starve, so the loop never loses its feedback and out of range the current clips below the command.
XMK dp vdd out vss sg13_hv_nmos w=208u l=0.5u ng=8 $ gm/ID 12 at the 0.5 mA peak

* floating class-AB control
XAP gn vabp gp vdd sg13_hv_pmos w=19u l=0.5u ng=1 $ copy of XRP2, closes the translinear loop of XMP
XAN gp vabn gn vss sg13_hv_nmos w=5u l=0.5u ng=1 $ copy of XRN2, closes the translinear loop of XMN

* translinear references, 20 uA each
XIN vabn bpt vdd vdd sg13_hv_pmos w=51.5u l=2.5u ng=1 $ one tail finger, 20 uA
XRN2 vabn vabn rn vss sg13_hv_nmos w=5u l=0.5u ng=1 $ gm/ID 10 at 20 uA
XRN1 rn rn vss vss sg13_hv_nmos w=3u l=0.5u ng=1 $ 1/16 of XMN, sets 320 uA quiescent
XIP vabp bns vss vss sg13_hv_nmos w=19.5u l=3u ng=1 $ one sink finger, 20 uA
XRP2 vabp vabp rp vdd sg13_hv_pmos w=19u l=0.5u ng=1 $ gm/ID 9.5 at 20 uA
XRP1 rp rp vdd vdd sg13_hv_pmos w=19u l=0.5u ng=1 $ 1/16 of XMP, sets 320 uA quiescent

* Miller capacitors, bottom plates on out
XCP gp out cap_cmim w=7u l=7u $ 75 fF, small beside the gates' own, since the lead zero carries the phase
XCN gn out cap_cmim w=7u l=7u $ 75 fF

* Zobel network
* The load that out sees near the crossover is made resistive, so the stage's gain there rises far less
* with MP's current at the positive peak, where the crossover would otherwise reach the DDA's poles.
XZR out zr vss rppd w=2u l=4.36u $ 0.6 kohm, with XZS about 0.67 kohm, corner near 24 MHz
XZC zr zc cap_cmim w=81.65u l=81.65u $ 10 pF, a light load at 500 kHz
XZS zc pdb vss vss sg13_hv_nmos w=20u l=0.45u ng=2 $ 55 to 95 ohm, open in power-down so iout stays high impedance

* power-down clamps
XQ1 gp pdb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 $ holds XMP off
XQ2 gn pd vss vss sg13_hv_nmos w=2u l=0.5u ng=1 $ holds XMN off, so iout is high impedance
XQ3 vabp pdb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 $ no floating reference
XQ4 vabn pd vss vss sg13_hv_nmos w=2u l=0.5u ng=1 $ no floating reference
XQ5 rp pdb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 $ diode node, else set only by leakage
XQ6 rn pd vss vss sg13_hv_nmos w=2u l=0.5u ng=1 $ diode node, else set only by leakage

* estimated wire loads
XW1 gp vss cparasitic c=10f
XW2 gn vss cparasitic c=10f
XW3 out vss cparasitic c=10f
XW4 vabp vss cparasitic c=3f
XW5 vabn vss cparasitic c=3f
XW6 zr vss cparasitic c=5f
XW7 zc vss cparasitic c=5f
.ends fennel_out
