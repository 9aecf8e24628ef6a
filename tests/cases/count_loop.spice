* first and second instantiate each other below top
.subckt top A VSS
X1 A VSS first
.ends top
.subckt first A VSS
XM1 A A VSS VSS sg13_lv_nmos w=4u l=4u ng=1
X1 A VSS second
.ends first
.subckt second A VSS
XM1 A A VSS VSS sg13_lv_pmos w=2u l=1u ng=1
X1 A VSS first
.ends second
