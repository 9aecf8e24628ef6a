skv_mod4 levels: OUT against IN in units, OUT loaded by the input stage of a receiving skv_mod4

Vsupply supply 0 {vdd}
Xbias supply 0 vbn skv_bias
Vyard yard 0 {vdd/2}
Xyard yard vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0

* the input in units of the yardstick, the sweep variable
Vunits units 0 0
Bin in 0 I = v(units) * -i(Vyard)
Xmod4 in out supply 0 vbn skv_mod4

* The receiver's input diode and its cascode, as drawn in skv_mod4, stand in for a whole second
* adder: its DC input is the same, and its switching steps would set the time of every sample.
Vout receiver out 0
Xdiode drain receiver supply supply sg13_lv_pmos w=64u l=1u ng=32
Xcascode receiver cascode drain supply sg13_lv_pmos w=32u l=1u ng=16
Xcascode_sink cascode vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1
Xcascode_diode cascode cascode supply supply sg13_lv_pmos w=2u l=1.5u ng=1

.options gminsteps=0

* Each switch of the detector costs a convergence from zero (about a third of the run), so the sweep
* comes down from 7.3 to 3.6 units and up from 0 to 3.4, leaving out the switch, where no input is
* judged. Every judged input is a point of the sweep. Coming down, a step of 0.02 unit converges as
* well as 0.01 does, while going up it fails at more trips. The sweep down runs first, because the
* operating point at 0 units failed from zero at ss and -40 C, and converges from its end.
.control
set wr_singlescale
set wr_vecnames
dc Vunits 7.3 3.6 -0.02
let share = 100 * i(Vout) / -i(Vyard)
wrdata mod4_levels_down.txt share

dc Vunits 0 3.4 0.01
let share = 100 * i(Vout) / -i(Vyard)
wrdata mod4_levels_up.txt share
.endc

.end
