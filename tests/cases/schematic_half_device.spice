* a unit on VBN repeated one and a half times
.subckt half_device VDD VSS VBN OUT
XM1 OUT VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=1.5
.ends half_device
