* two fingers of 3.995 um
.subckt narrow_5nm VDD VSS VBN OUT
XM1 OUT VBN VSS VSS sg13_lv_nmos w=7.99u l=4u ng=2
.ends narrow_5nm
