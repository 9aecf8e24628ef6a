skv_thr tail current with IN 300 mV above REF, read from the tail device itself

* REF of skv_i2v at each corner
.include ../ref.inc
Vsupply supply 0 {vdd}
Xbias supply 0 vbn skv_bias
Vref ref 0 {ref}
Vin in 0 {ref + 0.3}
Xthr in ref out out_n supply 0 vbn skv_thr
Xreceiver out out supply supply sg13_lv_pmos w=32u l=0.5u ng=16
Xreceiver_n out_n out_n supply supply sg13_lv_pmos w=32u l=0.5u ng=16

.control
op
let tail_ua = 1e6 * @n.xthr.xm3.nsg13_lv_nmos[ids]
let pair_ua = 1e6 * @n.xthr.xm1.nsg13_lv_nmos[ids]
print tail_ua pair_ua
.endc

.end
