* a SPICE MOSFET card on VBN instead of the kit's subcircuit
.subckt primitive VDD VSS VBN OUT
M1 OUT VBN VSS VSS sg13_lv_nmos w=16u l=4u ng=1
.ends primitive
