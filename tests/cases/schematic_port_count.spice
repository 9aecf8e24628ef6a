* VBN on an instance of sink with one node too few
.subckt sink DRAIN TAIL VSS
XM1 DRAIN TAIL VSS VSS sg13_lv_nmos w=8u l=4u ng=1
.ends sink

.subckt port_count VDD VSS VBN OUT
X1 OUT VBN sink
.ends port_count
