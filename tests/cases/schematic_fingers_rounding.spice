* two fingers of 4.000003 um, 0.75 ppm wide of the unit's finger, inside the rounding tolerance
.subckt rounding VDD VSS VBN OUT
XM1 OUT VBN VSS VSS sg13_lv_nmos w=8.000006u l=4u ng=2
.ends rounding
