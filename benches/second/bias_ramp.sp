skv_bias second method: loop voltage 2 us after a 100 ns supply ramp with 128 unit tails and with one, and the start time read from the tails

Vsupply supply 0 pwl(0 0 100n {vdd})
Xbias supply 0 vbn skv_bias
Vtails tails 0 pwl(0 0 100n {vdd/2})
Xtails tails vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=129

Vsupply_light supply_light 0 pwl(0 0 100n {vdd})
Xbias_light supply_light 0 vbn_light skv_bias
Vtail_light tail_light 0 pwl(0 0 100n {vdd/2})
Xtail_light tail_light vbn_light 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=2

.control
tran 1n 2u 0 5n uic
let a_start_mv = v(xbias.a) * 1e3
let a_light_mv = v(xbias_light.a) * 1e3
meas tran start_mv find a_start_mv at=2u
meas tran light_mv find a_light_mv at=2u

* the unit as the mean current of the 129 tails, against its own value at 2 us
let tail = -i(Vtails) / 129
meas tran tail_2us find tail at=2u
let reached = tail / tail_2us
meas tran reach_95 when reached=0.95 cross=last
let start_ns = reach_95 * 1e9
print start_ns
.endc

.end
