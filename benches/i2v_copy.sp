skv_i2v copy of the replica on T3 with T3 held at REF, and the sink of T3 against the unit

* the input in units of the yardstick
.param units=2.5
Vsupply supply 0 {vdd}
Xbias supply 0 vbn skv_bias
Vyard yard 0 {vdd/2}
Xyard yard vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0
Bin in 0 I = {units} * -i(Vyard)
Xi2v in t1 t2 t3 ref supply 0 vbn skv_i2v

* T3 follows REF through a controlled source, so that the replica and the sink meet at the trip's voltage
Eheld held 0 ref 0 1
Vheld held t3 0

.control
op
let unit = -i(Vyard)
let ref_mv = 1000 * v(ref)

* on the schematic only, where devices keep their names
let copy_pct = 100 * @n.xi2v.xm4.nsg13_lv_pmos[ids] / @n.xi2v.xm1.nsg13_lv_pmos[ids] - 100
let sink_pct = 100 * (@n.xi2v.xm12.nsg13_lv_nmos[ids] + @n.xi2v.xm10.nsg13_lv_nmos[ids]) / (2.5 * unit) - 100
print copy_pct sink_pct ref_mv
.endc

.end
