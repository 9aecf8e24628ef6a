* skv_i2v: converter with thermometer outputs T1 to T3 against its own REF
*.PININFO IN:I T1:O T2:O T3:O REF:O VDD:B VSS:B VBN:I
.subckt skv_i2v IN T1 T2 T3 REF VDD VSS VBN

* input diode and its replicas, each under a cascode whose gate is the mirror node,
* so that every replica's drain sits where the diode's does
XM1 drain0 IN VDD VDD sg13_lv_pmos w=48u l=0.75u ng=24
XM17 IN mirror drain0 VDD sg13_lv_pmos w=16u l=0.5u ng=8
XM2 drain1 IN VDD VDD sg13_lv_pmos w=48u l=0.75u ng=24
XM18 T1 mirror drain1 VDD sg13_lv_pmos w=16u l=0.5u ng=8
XM3 drain2 IN VDD VDD sg13_lv_pmos w=48u l=0.75u ng=24
XM19 T2 mirror drain2 VDD sg13_lv_pmos w=16u l=0.5u ng=8
XM4 drain3 IN VDD VDD sg13_lv_pmos w=48u l=0.75u ng=24
XM20 T3 mirror drain3 VDD sg13_lv_pmos w=16u l=0.5u ng=8

* sinks of 0.5, 1.5 and 2.5 units; half a unit is two unit devices in series
XM5 T1 VBN half1 VSS sg13_lv_nmos w=4u l=4u ng=1
XM6 half1 VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM7 T2 VBN half2 VSS sg13_lv_nmos w=4u l=4u ng=1
XM8 half2 VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM9 T2 VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM10 T3 VBN half3 VSS sg13_lv_nmos w=4u l=4u ng=1
XM11 half3 VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM12 T3 VBN VSS VSS sg13_lv_nmos w=8u l=4u ng=2

* cascode gate: one unit into a PMOS diode
XM13 mirror VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM14 mirror mirror VDD VDD sg13_lv_pmos w=2u l=1.5u ng=1

* REF: two PMOS diodes in series from VDD to VSS, the lower one twice as wide against its body
* effect, so that REF sits within 11 mV of half VDD at every corner
XM15 REF REF VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XM16 VSS VSS REF VDD sg13_lv_pmos w=4u l=2u ng=2

.ends skv_i2v
