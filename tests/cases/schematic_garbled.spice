* the card of XM1 breaks off before its model
.subckt garbled VDD VSS VBN OUT
XM1 OUT VBN VSS VSS w=4u l=4u ng=1
.ends garbled
