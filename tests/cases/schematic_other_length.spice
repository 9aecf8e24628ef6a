* the unit's finger width at another length
.subckt other_length VDD VSS VBN OUT
XM1 OUT VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1
.ends other_length
