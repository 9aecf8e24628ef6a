* a finger 10 nm wider than the unit's
.subckt just_wide VDD VSS VBN OUT
XM1 OUT VBN VSS VSS sg13_lv_nmos w=4.01u l=4u ng=1
.ends just_wide
