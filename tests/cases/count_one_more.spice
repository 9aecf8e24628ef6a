* skv_mod4: sinks IN mod 4 units at OUT
*.PININFO IN:I OUT:O VDD:B VSS:B VBN:I
.subckt skv_mod4 IN OUT VDD VSS VBN

XM46 half VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1
* input diode and two replicas, each under a cascode on the front's own bias
XM1 drain1 IN VDD VDD sg13_lv_pmos w=64u l=1u ng=32
XM11 IN bias drain1 VDD sg13_lv_pmos w=32u l=1u ng=16
XM2 drain2 IN VDD VDD sg13_lv_pmos w=64u l=1u ng=32
XM12 detect bias drain2 VDD sg13_lv_pmos w=32u l=1u ng=16
XM3 drain3 IN VDD VDD sg13_lv_pmos w=64u l=1u ng=32
XM13 subtract bias drain3 VDD sg13_lv_pmos w=32u l=1u ng=16
XM14 bias VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM15 bias bias VDD VDD sg13_lv_pmos w=2u l=1.5u ng=1

* detector: the second replica against 3.5 units
XM4 detect VBN VSS VSS sg13_lv_nmos w=12u l=4u ng=3
XM16 detect VBN half VSS sg13_lv_nmos w=4u l=4u ng=1
XM17 half VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1

* pair that steers a 4-unit tail onto the subtraction node once the detector is above REF
XM18 subtract detect sink VSS sg13_lv_nmos w=32u l=0.5u ng=8
XM36 VDD REF sink VSS sg13_lv_nmos w=32u l=0.5u ng=8
XM19 sink VBN VSS VSS sg13_lv_nmos w=16u l=4u ng=4

* common gate from the subtraction node into M5, its gate driven by the amplifier
XM20 remainder gate subtract VDD sg13_lv_pmos w=32u l=0.5u ng=16

* amplifier: the subtraction node against REF, PMOS diodes and copies, an NMOS turn-round onto gate
XM21 left subtract amp VSS sg13_lv_nmos w=8u l=1u ng=2
XM22 right REF amp VSS sg13_lv_nmos w=8u l=1u ng=2
XM23 amp VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM24 left left VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM25 right right VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM26 turn left VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM27 gate right VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM28 turn turn VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XM29 gate turn VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* compensation on gate, and a PMOS diode to ground that clamps gate while no remainder flows
XM30 VDD gate VDD VDD sg13_lv_pmos w=16u l=4u ng=8
XM37 VSS VSS gate VDD sg13_lv_pmos w=2u l=1u ng=1

* half a unit stands in the common gate, so that its loop stays closed while no remainder flows:
* a cascoded half unit into a PMOS diode, whose two copies source it into subtract and take it back
* at the converter's input
XM38 stand stand VDD VDD sg13_lv_pmos w=2u l=1.5u ng=1
XM39 subtract stand VDD VDD sg13_lv_pmos w=2u l=1.5u ng=1
XM42 stand cascode feed VSS sg13_lv_nmos w=4u l=1u ng=1
XM43 feed VBN feed_half VSS sg13_lv_nmos w=4u l=4u ng=1
XM44 feed_half VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM40 into stand VDD VDD sg13_lv_pmos w=2u l=1.5u ng=1

* M5, a cascoded diode, and its cascoded copy into the converter
XM5 foot remainder VSS VSS sg13_lv_nmos w=16u l=4u ng=4
XM31 remainder cascode foot VSS sg13_lv_nmos w=32u l=2u ng=8
XM6 copy remainder VSS VSS sg13_lv_nmos w=16u l=4u ng=4
XM32 into cascode copy VSS sg13_lv_nmos w=32u l=2u ng=8

* cascode gate: one unit into a diode of half the unit's width, so that M5's drain sits 0.2 to 0.3 V up
XM33 cascode bias VDD VDD sg13_lv_pmos w=2u l=1.5u ng=1
XM34 cascode cascode VSS VSS sg13_lv_nmos w=2u l=4u ng=1

* converter and the three pairs, all on the converter's REF
Xconverter into t1 t2 t3 REF VDD VSS VBN skv_i2v
Xpair1 t1 REF OUT VDD VDD VSS VBN skv_thr
Xpair2 t2 REF OUT VDD VDD VSS VBN skv_thr
Xpair3 t3 REF OUT VDD VDD VSS VBN skv_thr

.ends skv_mod4
