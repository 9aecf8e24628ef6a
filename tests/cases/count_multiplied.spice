* a subcircuit placed with m=3
.subckt pair A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=2
XM2 B B VSS VSS sg13_lv_pmos w=2u l=1u ng=1
.ends pair
.subckt top A B VSS
X1 A B VSS pair m=3
XR1 A B VSS rppd w=0.5u l=4u b=0
.ends top
