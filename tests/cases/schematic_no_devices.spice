* a unit on VBN with no devices
.subckt no_devices VDD VSS VBN OUT
XM1 OUT VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=0
.ends no_devices
