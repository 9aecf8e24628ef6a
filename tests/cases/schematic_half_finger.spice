* ng=2.5 on a width of 10 um, which would make fingers of the unit's 4 um
.subckt half_finger VDD VSS VBN OUT
XM1 OUT VBN VSS VSS sg13_lv_nmos w=10u l=4u ng=2.5
.ends half_finger
