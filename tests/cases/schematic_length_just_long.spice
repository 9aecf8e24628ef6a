* the unit's finger width at a length 10 nm longer
.subckt just_long VDD VSS VBN OUT
XM1 OUT VBN VSS VSS sg13_lv_nmos w=4u l=4.01u ng=1
.ends just_long
