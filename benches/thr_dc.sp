skv_thr dc: OUT and OUT_N against IN - REF, each output loaded by a receiver input diode

* REF of skv_i2v at each corner
.include ref.inc
Vsupply supply 0 {vdd}
Xbias supply 0 vbn skv_bias
Vyard yard 0 {vdd/2}
Xyard yard vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0

* Vin is IN - REF, the sweep variable
Vref ref 0 {ref}
Vin in ref 0

* the cell, each output into the library's input diode through a 0 V source
Xthr in ref out out_n supply 0 vbn skv_thr
Vout receiver out 0
Xreceiver receiver receiver supply supply sg13_lv_pmos w=32u l=0.5u ng=16
Vout_n receiver_n out_n 0
Xreceiver_n receiver_n receiver_n supply supply sg13_lv_pmos w=32u l=0.5u ng=16

* the same with 3 and 7 units in the OUT receiver, as at a summing input
Xthr3 in ref out3 out3_n supply 0 vbn skv_thr
Vout3 receiver3 out3 0
Xreceiver3 receiver3 receiver3 supply supply sg13_lv_pmos w=32u l=0.5u ng=16
Xextra3 receiver3 vbn 0 0 sg13_lv_nmos w=8u l=4u ng=2
Xreceiver3_n out3_n out3_n supply supply sg13_lv_pmos w=32u l=0.5u ng=16
Xthr7 in ref out7 out7_n supply 0 vbn skv_thr
Vout7 receiver7 out7 0
Xreceiver7 receiver7 receiver7 supply supply sg13_lv_pmos w=32u l=0.5u ng=16
Xextra7 receiver7 vbn 0 0 sg13_lv_nmos w=24u l=4u ng=6
Xreceiver7_n out7_n out7_n supply supply sg13_lv_pmos w=32u l=0.5u ng=16

.control
dc Vin -0.45 0.45 0.001
let unit = -i(Vyard)
let share = 100 * i(Vout) / unit
let share_n = 100 * i(Vout_n) / unit
let share3 = 100 * i(Vout3) / unit
let share7 = 100 * i(Vout7) / unit
let tail = share + share_n
let tail_mv = 1000 * v(xthr.tail)
let unit_now = 1e6 * unit

* locked figures, 300 mV either side of REF
meas dc on_pct find share at=0.3
meas dc off_pct find share at=-0.3
* a crossing outside the sweep leaves its end, so the span then reads at least 450 mV
let low = -0.45
let high = 0.45
meas dc low when share=5
meas dc high when share=95
let span_mv = 1000 * (high - low)
let on_error_pct = abs(on_pct - 100)
print span_mv on_error_pct

* OUT_N, and OUT with more current in its receiver
meas dc on_n_pct find share_n at=-0.3
meas dc off_n_pct find share_n at=0.3
meas dc on3_pct find share3 at=0.3
meas dc on7_pct find share7 at=0.3

* the tail over the drain range that the sweep gives it
meas dc tail_low_mv find tail_mv at=-0.3
meas dc tail_high_mv find tail_mv at=0.3
meas dc least min tail from=-0.3 to=0.3
meas dc most max tail from=-0.3 to=0.3
meas dc unit_ua find unit_now at=0
let tail_move_pct = most - least
print tail_move_pct

* stack of the budget, REF side and then IN side conducting
alter Vin dc=-0.3
op
let out_n_mv = 1000 * v(out_n)
print out_n_mv
alter Vin dc=0.3
op
let out_mv = 1000 * v(out)
let out3_mv = 1000 * v(out3)
let out7_mv = 1000 * v(out7)
let tail3_mv = 1000 * v(xthr3.tail)
let tail7_mv = 1000 * v(xthr7.tail)
print out_mv out3_mv out7_mv tail3_mv tail7_mv
.endc

.end
