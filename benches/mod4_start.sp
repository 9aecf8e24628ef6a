skv_mod4 start-up: OUT 4 us after a 100 ns supply ramp from 0 V against its DC level, at one input in units

.param units=3
Vsupply supply 0 dc {vdd} pwl(0 0 100n {vdd})
Xbias supply 0 vbn skv_bias
Vyard yard 0 dc {vdd/2} pwl(0 0 100n {vdd/2})
Xyard yard vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0

* the input in units of the yardstick, which follows the bias up
Bin in 0 I = {units} * -i(Vyard)
Xmod4 in out supply 0 vbn skv_mod4

* the receiver's input diode and its cascode, as drawn in skv_mod4, in place of a second adder
Vout receiver out 0
Xdiode drain receiver supply supply sg13_lv_pmos w=64u l=1u ng=32
Xcascode receiver cascode drain supply sg13_lv_pmos w=32u l=1u ng=16
Xcascode_sink cascode vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1
Xcascode_diode cascode cascode supply supply sg13_lv_pmos w=2u l=1.5u ng=1

* The bias cell also has a zero-current operating point, which the DC level must not take.
.nodeset v(xbias.b)=0.8 v(xbias.p)=0.7 v(xbias.a)=0.44

* Trapezoidal integration rings on the receiver's input current at twice the time step, by a few
* percent of a unit, so the deck integrates with gear.
.options method=gear

.control
op
let level_dc = 100 * i(Vout) / -i(Vyard)
tran 10n 4u
let share = 100 * i(Vout) / -i(Vyard)
meas tran level_start_pct find share at=4u
let start_error_pct = abs(level_start_pct - op1.level_dc)
let level_dc_pct = op1.level_dc
print level_dc_pct start_error_pct
.endc

.end
