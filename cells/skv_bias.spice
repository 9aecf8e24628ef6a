* skv_bias: gate-source over rppd reference driving VBN
*.PININFO VDD:B VSS:B VBN:B
.subckt skv_bias VDD VSS VBN

* reference loop
XM1 b a VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM2 p b a VSS sg13_lv_nmos w=12u l=1u ng=3
XM3 p p VDD VDD sg13_lv_pmos w=16u l=1u ng=8
XM4 b p VDD VDD sg13_lv_pmos w=16u l=1u ng=8
XC1 VSS b VSS VSS sg13_lv_nmos w=16u l=4u ng=4

* current-setting resistor
XR1 a r1 VSS rppd w=0.5u l=17.5u b=0
XR2 r1 r2 VSS rppd w=0.5u l=17.5u b=0
XR3 r2 r3 VSS rppd w=0.5u l=17.5u b=0
XR4 r3 r4 VSS rppd w=0.5u l=17.5u b=0
XR5 r4 VSS VSS rppd w=0.5u l=17.5u b=0

* start-up and off-state hold
* XM8 holds p at VDD while b is low, and XC1 keeps b from following the supply
* ramp, so the loop rests at zero current until XM7 starts it. A start that came
* from leakage or ramp coupling would depend on the corner and the ramp rate.
XM7 VDD p b VSS sg13_lv_nmos w=1u l=1u ng=1
XM8 p b VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1

* VBN output
XM5 VBN p VDD VDD sg13_lv_pmos w=16u l=1u ng=8
XM6 VBN VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1

.ends skv_bias
