* a subcircuit that instantiates itself
.subckt top A VSS
XM1 A A VSS VSS sg13_lv_nmos w=4u l=4u ng=1
X1 A VSS top
.ends top
