* two fingers of 4.0025 um, on a total width of 8.005 um
.subckt barely_wide VDD VSS VBN OUT
XM1 OUT VBN VSS VSS sg13_lv_nmos w=8.005u l=4u ng=2
.ends barely_wide
