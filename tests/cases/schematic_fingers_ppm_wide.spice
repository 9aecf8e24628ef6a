* two fingers of 4.000005 um, 1.25 ppm wide of the unit's finger
.subckt ppm_wide VDD VSS VBN OUT
XM1 OUT VBN VSS VSS sg13_lv_nmos w=8.00001u l=4u ng=2
.ends ppm_wide
