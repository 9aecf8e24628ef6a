skv_i2v nodes: capacitance and conductance of IN and of T1 to T3 at the trips, each Tk driving an skv_thr

Vsupply supply 0 {vdd}
Xbias supply 0 vbn skv_bias
Vyard yard 0 {vdd/2}
Xyard yard vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0
Vunits units 0 0.5

* T nodes, each on the IN of a pair, with a 1 A probe switched on one at a time
Bin in 0 I = v(units) * -i(Vyard)
Xi2v in t1 t2 t3 ref supply 0 vbn skv_i2v
It1 0 t1 dc 0 ac 0
It2 0 t2 dc 0 ac 0
It3 0 t3 dc 0 ac 0
Xthr1 t1 ref out1 out1_n supply 0 vbn skv_thr
Xreceiver1 out1 out1 supply supply sg13_lv_pmos w=32u l=0.5u ng=16
Xreceiver1_n out1_n out1_n supply supply sg13_lv_pmos w=32u l=0.5u ng=16
Xthr2 t2 ref out2 out2_n supply 0 vbn skv_thr
Xreceiver2 out2 out2 supply supply sg13_lv_pmos w=32u l=0.5u ng=16
Xreceiver2_n out2_n out2_n supply supply sg13_lv_pmos w=32u l=0.5u ng=16
Xthr3 t3 ref out3 out3_n supply 0 vbn skv_thr
Xreceiver3 out3 out3 supply supply sg13_lv_pmos w=32u l=0.5u ng=16
Xreceiver3_n out3_n out3_n supply supply sg13_lv_pmos w=32u l=0.5u ng=16

* IN of a second copy whose T nodes are held for AC, so that no Miller gain of a T node enters
Bcopy copy 0 I = v(units) * -i(Vyard)
Xcopy copy held1 held2 held3 copy_ref supply 0 vbn skv_i2v
Icopy 0 copy dc 0 ac 0
Chold1 held1 0 1u
Chold2 held2 0 1u
Chold3 held3 0 1u

.control
let frequency_now = 1e6
let omega = 2 * 3.14159265 * frequency_now

* IN at one unit and at half a unit, the least current at a trip
alter Vunits dc=1
op
let unit_ua = -1e6 * i(Vyard)
print unit_ua
alter Icopy acmag=1
ac lin 1 1e6 1e6
let in_c_ff = 1e15 * imag(1 / v(copy)) / const.omega
let in_g_us = 1e6 * real(1 / v(copy))
let in_tau_ns = in_c_ff / in_g_us
print in_c_ff in_g_us in_tau_ns
alter Vunits dc=0.5
ac lin 1 1e6 1e6
let in_half_g_us = 1e6 * real(1 / v(copy))
let in_half_tau_ns = 1e15 * imag(1 / v(copy)) / const.omega / in_half_g_us
print in_half_g_us in_half_tau_ns
alter Icopy acmag=0

* each T node at its trip, and the time to move it 300 mV on one unit
alter It1 acmag=1
ac lin 1 1e6 1e6
let t1_c_ff = 1e15 * imag(1 / v(t1)) / const.omega
let t1_g_us = 1e6 * real(1 / v(t1))
let t1_300mv_ns = t1_c_ff * 0.3 / op1.unit_ua
print t1_c_ff t1_g_us t1_300mv_ns
alter It1 acmag=0
alter Vunits dc=1.5
alter It2 acmag=1
ac lin 1 1e6 1e6
let t2_c_ff = 1e15 * imag(1 / v(t2)) / const.omega
let t2_g_us = 1e6 * real(1 / v(t2))
let t2_300mv_ns = t2_c_ff * 0.3 / op1.unit_ua
print t2_c_ff t2_g_us t2_300mv_ns
alter It2 acmag=0
alter Vunits dc=2.5
alter It3 acmag=1
ac lin 1 1e6 1e6
let t3_c_ff = 1e15 * imag(1 / v(t3)) / const.omega
let t3_g_us = 1e6 * real(1 / v(t3))
let t3_300mv_ns = t3_c_ff * 0.3 / op1.unit_ua
print t3_c_ff t3_g_us t3_300mv_ns
.endc

.end
