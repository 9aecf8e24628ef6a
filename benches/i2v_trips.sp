skv_i2v trips: T1 to T3 and REF against the input from 2.9 units down to 0.1, each Tk driving an skv_thr on the cell's REF

Vsupply supply 0 {vdd}
Xbias supply 0 vbn skv_bias
Vyard yard 0 {vdd/2}
Xyard yard vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0

* the input in units of the yardstick, the sweep variable
Vunits units 0 0
Bin in 0 I = v(units) * -i(Vyard)

Xi2v in t1 t2 t3 ref supply 0 vbn skv_i2v

* each Tk on the IN of a pair that takes REF from the cell, outputs into input diodes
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
dc Vunits 2.9 0.1 -0.02
let unit = -i(Vyard)
let share1 = 100 * i(Vout1) / unit
let share2 = 100 * i(Vout2) / unit
let share3 = 100 * i(Vout3) / unit

* curves for skarv.measure, which finds the trips, the gap and the chain; the sweep comes down,
* because a sweep up from zero input needs one more convergence from zero, half of the run
set wr_singlescale
set wr_vecnames
wrdata i2v_trips_down.txt v(t1) v(t2) v(t3) v(ref) share1 share2 share3
.endc

.end
