* wrap, extracted by Magic
.subckt wrap vdd vss a g
X0 a g vdd vdd sg13_hv_pmos ad=2p pd=21u as=1p ps=11u w=10u l=0.5u pre_layout=0
X1 vdd g a vdd sg13_hv_pmos ad=1.5p pd=12u as=0.5p ps=6u w=10u l=0.5u pre_layout=0
X2 inner g vss vss sg13_hv_nmos ad=1p pd=7u as=2p ps=8u w=3u l=1u pre_layout=0
X3 vss g inner vss sg13_hv_nmos ad=3p pd=9u as=4p ps=10u w=3u l=1u pre_layout=0
X4 inner g vss vss sg13_hv_nmos ad=5p pd=11u as=6p ps=12u w=3u l=1u pre_layout=0
X5 xs_mid a vss vss sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=1u pre_layout=0
Cw0 xs_mid vss 2e-15
.ends wrap
