skv_thr steer: OUT with IN 300 mV below and above REF, loaded by a receiver input diode

* REF of skv_i2v at each corner
.include ref.inc
Vsupply supply 0 {vdd}
Xbias supply 0 vbn skv_bias
Vyard yard 0 {vdd/2}
Xyard yard vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0

* Vin is IN - REF, the sweep variable
Vref ref 0 {ref}
Vin in ref 0

Xthr in ref out out_n supply 0 vbn skv_thr
Vout receiver out 0
Xreceiver receiver receiver supply supply sg13_lv_pmos w=32u l=0.5u ng=16
Xreceiver_n out_n out_n supply supply sg13_lv_pmos w=32u l=0.5u ng=16

.control
dc Vin -0.3 0.3 0.01
let share = 100 * i(Vout) / -i(Vyard)
meas dc on_pct find share at=0.3
meas dc off_pct find share at=-0.3
.endc

.end
