* a subcircuit that never ends
.subckt unfinished VDD VSS VBN OUT
XM1 OUT VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1
