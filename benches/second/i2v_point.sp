skv_i2v T1 to T3 against REF at one input in units, each Tk driving an skv_thr on the cell's REF

* tests/test_i2v_second.py rewrites this line with the input that it needs
.param units=2.74
Vsupply supply 0 {vdd}
Xbias supply 0 vbn skv_bias
Vyard yard 0 {vdd/2}
Xyard yard vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0

* the input in units of the yardstick, held at one value
Vunits units 0 {units}
Bin in 0 I = v(units) * -i(Vyard)

Xi2v in t1 t2 t3 ref supply 0 vbn skv_i2v

Xthr1 t1 ref out1 out1_n supply 0 vbn skv_thr
Vout1 receiver1 out1 0
Xreceiver1 receiver1 receiver1 supply supply sg13_lv_pmos w=32u l=0.5u ng=16
Xreceiver1_n out1_n out1_n supply supply sg13_lv_pmos w=32u l=0.5u ng=16
Xthr2 t2 ref out2 out2_n supply 0 vbn skv_thr
Vout2 receiver2 out2 0
Xreceiver2 receiver2 receiver2 supply supply sg13_lv_pmos w=32u l=0.5u ng=16
Xreceiver2_n out2_n out2_n supply supply sg13_lv_pmos w=32u l=0.5u ng=16
Xthr3 t3 ref out3 out3_n supply 0 vbn skv_thr
Vout3 receiver3 out3 0
Xreceiver3 receiver3 receiver3 supply supply sg13_lv_pmos w=32u l=0.5u ng=16
Xreceiver3_n out3_n out3_n supply supply sg13_lv_pmos w=32u l=0.5u ng=16

.control
op
let t1_mv = 1000 * (v(t1) - v(ref))
let t2_mv = 1000 * (v(t2) - v(ref))
let t3_mv = 1000 * (v(t3) - v(ref))
let out1_ua = 1e6 * i(Vout1)
let out2_ua = 1e6 * i(Vout2)
let out3_ua = 1e6 * i(Vout3)
print t1_mv t2_mv t3_mv out1_ua out2_ua out3_ua
.endc

.end
