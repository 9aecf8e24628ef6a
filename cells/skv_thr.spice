* skv_thr: pair with a cascoded unit tail, sinking one unit at OUT when IN is above REF, else at OUT_N
*.PININFO IN:I REF:I OUT:O OUT_N:O VDD:B VSS:B VBN:I
.subckt skv_thr IN REF OUT OUT_N VDD VSS VBN

* pair, wide enough to steer in weak inversion
XM1 OUT IN tail VSS sg13_lv_nmos w=32u l=0.5u ng=8
XM2 OUT_N REF tail VSS sg13_lv_nmos w=32u l=0.5u ng=8

* unit tail under its cascode
XM4 tail cascode foot VSS sg13_lv_nmos w=32u l=0.5u ng=8
XM3 foot VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1

* cascode gate: half a unit, mirrored up to one unit into a sixteenth of the cascode over a unit diode
XM5 bias VBN half VSS sg13_lv_nmos w=4u l=4u ng=1
XM6 half VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM7 bias bias VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
XM8 cascode bias VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4
XM9 cascode cascode stack VSS sg13_lv_nmos w=1u l=0.5u ng=1
XM10 stack stack VSS VSS sg13_lv_nmos w=4u l=4u ng=1

.ends skv_thr
