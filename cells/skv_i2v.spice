* skv_i2v: converter with thermometer outputs T1 to T3 against its own REF
*.PININFO IN:I T1:O T2:O T3:O REF:O VDD:B VSS:B VBN:I
.subckt skv_i2v IN T1 T2 T3 REF VDD VSS VBN

* input diode and its replicas
XM1 IN IN VDD VDD sg13_lv_pmos w=32u l=0.5u ng=16
XM2 T1 IN VDD VDD sg13_lv_pmos w=32u l=0.5u ng=16
XM3 T2 IN VDD VDD sg13_lv_pmos w=32u l=0.5u ng=16
XM4 T3 IN VDD VDD sg13_lv_pmos w=32u l=0.5u ng=16

* sinks of 0.5, 1.5 and 2.5 units; half a unit is two unit devices in series
XM5 T1 VBN half1 VSS sg13_lv_nmos w=4u l=4u ng=1
XM6 half1 VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM7 T2 VBN half2 VSS sg13_lv_nmos w=4u l=4u ng=1
XM8 half2 VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM9 T2 VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM10 T3 VBN half3 VSS sg13_lv_nmos w=4u l=4u ng=1
XM11 half3 VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM12 T3 VBN VSS VSS sg13_lv_nmos w=8u l=4u ng=2

* REF: one unit, mirrored into two NMOS diodes in series
XM13 mirror VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM14 mirror mirror VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4
XM15 REF mirror VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4
XM16 REF REF stack VSS sg13_lv_nmos w=16u l=2u ng=4
XM17 stack stack VSS VSS sg13_lv_nmos w=16u l=2u ng=4

.ends skv_i2v
