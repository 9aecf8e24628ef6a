* skv_thr: pair with a unit tail, sinking one unit at OUT when IN is above REF, else at OUT_N
*.PININFO IN:I REF:I OUT:O OUT_N:O VDD:B VSS:B VBN:I
.subckt skv_thr IN REF OUT OUT_N VDD VSS VBN

* pair, wide enough to steer in weak inversion
XM1 OUT IN tail VSS sg13_lv_nmos w=32u l=0.5u ng=8
XM2 OUT_N REF tail VSS sg13_lv_nmos w=32u l=0.5u ng=8

* unit tail
XM3 tail VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1

.ends skv_thr
