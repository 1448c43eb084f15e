* pair and a stage inside an assembly, for the flattened finger merge

.include schematic.spice

.subckt wrap vdd vss a g
Xp vdd vss a inner g pair
Xs vss a stage
.ends wrap

.subckt stage vss a
XC mid a vss vss sg13_hv_nmos w=2u l=1u ng=1 $ drain on a net of the stage's own
.ends stage
