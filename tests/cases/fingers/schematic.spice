* two-device cell for the finger merge tests

.subckt pair vdd vss a b g
XA a g vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2 $ two fingers
XB b g vss vss sg13_hv_nmos w=9u l=1u ng=3 $ three fingers
.ends pair
