* another pair, read beside count_twice
.subckt pair A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=4
.ends pair
