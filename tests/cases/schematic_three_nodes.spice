* a unit device with its bulk left off
.subckt three_nodes VDD VSS VBN OUT
XM1 OUT VBN VSS sg13_lv_nmos w=4u l=4u
.ends three_nodes
