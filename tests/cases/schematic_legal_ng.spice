* four units as four fingers, and a wide device that is not on VBN
.subckt legal_ng VDD VSS VBN OUT IN
XM1 OUT VBN VSS VSS sg13_lv_nmos w=16u
+ l=4u ng=4
XM2 OUT IN VSS VSS sg13_lv_nmos w=16u l=1u ng=1
.ends legal_ng
