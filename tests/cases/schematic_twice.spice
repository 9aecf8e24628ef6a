* sink defined twice, first with a wide finger on VBN and then with the unit
.subckt sink DRAIN TAIL VSS
XM1 DRAIN TAIL VSS VSS sg13_lv_nmos w=8u l=4u ng=1
.ends sink

.subckt sink DRAIN TAIL VSS
XM1 DRAIN TAIL VSS VSS sg13_lv_nmos w=4u l=4u ng=1
.ends sink

.subckt twice VDD VSS VBN OUT
X1 OUT VBN VSS sink
.ends twice
