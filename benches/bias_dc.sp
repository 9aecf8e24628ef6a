skv_bias dc: unit current, line step, supply power and branch voltages

Vsupply supply 0 {vdd}
Xbias supply 0 vbn skv_bias
Vdrain drain 0 {vdd/2}
Xunit drain vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0

* the same cell at 1.1 x VDD, with its own yardstick
Vsupply_high supply_high 0 {1.1*vdd}
Xbias_high supply_high 0 vbn_high skv_bias
Vdrain_high drain_high 0 {1.1*vdd/2}
Xunit_high drain_high vbn_high 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0

.control
op
let unit_ua = -i(Vdrain) * 1e6
let unit_high_ua = -i(Vdrain_high) * 1e6
let line_pct = 100 * abs(unit_high_ua - unit_ua) / unit_ua
let power_uw = -i(Vsupply) * v(supply) * 1e6
print unit_ua line_pct power_uw

* inner nodes for the branch budget
let a_mv = v(xbias.a) * 1e3
let b_mv = v(xbias.b) * 1e3
let p_mv = v(xbias.p) * 1e3
let vbn_mv = v(vbn) * 1e3
print a_mv b_mv p_mv vbn_mv
.endc

.end
