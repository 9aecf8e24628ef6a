* pair defined twice in one file
.subckt pair A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=4u l=4u ng=1
.ends pair
.subckt top A B VSS
X1 A B VSS pair
.ends top
.subckt pair A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=2
.ends pair
