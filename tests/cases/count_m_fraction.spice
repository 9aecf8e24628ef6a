* a device with m=1.5
.subckt top A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=1.5
XM2 B B VSS VSS sg13_lv_pmos w=2u l=1u ng=1
.ends top
