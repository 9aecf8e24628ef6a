* a finger 5 nm wider than the unit's
.subckt wide_5nm VDD VSS VBN OUT
XM1 OUT VBN VSS VSS sg13_lv_nmos w=4.005u l=4u ng=1
.ends wide_5nm
