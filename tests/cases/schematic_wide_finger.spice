* one unit multiple on VBN drawn as a single wide finger
.subckt wide_finger VDD VSS VBN OUT
XM1 OUT VBN VSS VSS sg13_lv_nmos w=16u l=4u ng=1
.ends wide_finger
