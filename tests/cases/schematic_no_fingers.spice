* a unit multiple on VBN with ng=0
.subckt no_fingers VDD VSS VBN OUT
XM1 OUT VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=0
.ends no_fingers
