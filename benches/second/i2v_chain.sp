skv_i2v chain: three skv_thr with IN held at levels of T1 to T3 and REF at the converter's REF, OUT into the receiver

* tests/test_i2v_second.py rewrites this line with the levels that it needs
.param ref=0.612 level1=1.159 level2=1.080 level3=0.964
Vsupply supply 0 {vdd}
Xbias supply 0 vbn skv_bias
Vref ref 0 {ref}

Vin1 in1 0 {level1}
Xthr1 in1 ref out1 out1_n supply 0 vbn skv_thr
Vout1 receiver1 out1 0
Xreceiver1 receiver1 receiver1 supply supply sg13_lv_pmos w=32u l=0.5u ng=16
Xreceiver1_n out1_n out1_n supply supply sg13_lv_pmos w=32u l=0.5u ng=16

Vin2 in2 0 {level2}
Xthr2 in2 ref out2 out2_n supply 0 vbn skv_thr
Vout2 receiver2 out2 0
Xreceiver2 receiver2 receiver2 supply supply sg13_lv_pmos w=32u l=0.5u ng=16
Xreceiver2_n out2_n out2_n supply supply sg13_lv_pmos w=32u l=0.5u ng=16

Vin3 in3 0 {level3}
Xthr3 in3 ref out3 out3_n supply 0 vbn skv_thr
Vout3 receiver3 out3 0
Xreceiver3 receiver3 receiver3 supply supply sg13_lv_pmos w=32u l=0.5u ng=16
Xreceiver3_n out3_n out3_n supply supply sg13_lv_pmos w=32u l=0.5u ng=16

.control
op
let out1_ua = 1e6 * i(Vout1)
let out2_ua = 1e6 * i(Vout2)
let out3_ua = 1e6 * i(Vout3)
print out1_ua out2_ua out3_ua
.endc

.end
