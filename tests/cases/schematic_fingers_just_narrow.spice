* four fingers of 3.99 um
.subckt just_narrow VDD VSS VBN OUT
XM1 OUT VBN VSS VSS sg13_lv_nmos w=15.96u l=4u ng=4
.ends just_narrow
