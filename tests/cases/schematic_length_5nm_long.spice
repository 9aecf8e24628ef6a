* the unit's finger width at a length 5 nm longer
.subckt long_5nm VDD VSS VBN OUT
XM1 OUT VBN VSS VSS sg13_lv_nmos w=4u l=4.005u ng=1
.ends long_5nm
