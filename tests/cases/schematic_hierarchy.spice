* VBN reaches a wide finger through a port of another name
.subckt sink DRAIN TAIL VSS
XM1 DRAIN TAIL VSS VSS sg13_lv_nmos w=8u l=4u ng=1
.ends sink

.subckt uses_sink VDD VSS VBN OUT
X1 OUT VBN VSS sink
.ends uses_sink
