skv_mod4 levels: OUT against IN in units, OUT loaded by the input stage of a receiving skv_mod4

Vsupply supply 0 {vdd}
Xbias supply 0 vbn skv_bias
Vyard yard 0 {vdd/2}
Xyard yard vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0

* the input in units of the yardstick, stepped by a sweep index: by 0.1 unit where OUT is flat and
* by 0.01 unit within 0.1 unit of each trip, coming down each window; at integer indices the
* tables give exactly those inputs
Vhigh high 0 0
Vlow low 0 0
Vwindow window 0 1
Bunits units 0 V = v(window) * pwl(v(high), 0,7.4, 8,6.6, 28,6.4, 36,5.6, 56,5.4, 64,4.6, 84,4.4, 92,3.6)
+ + (1 - v(window)) * pwl(v(low), 0,3.4, 8,2.6, 28,2.4, 36,1.6, 56,1.4, 64,0.6, 84,0.4, 88,0)
Bin in 0 I = v(units) * -i(Vyard)
Xmod4 in out supply 0 vbn skv_mod4

* The receiver's input diode and its cascode, as drawn in skv_mod4, stand in for a whole second
* adder: its DC input is the same, and its switching steps would set the time of every sample.
Vout receiver out 0
Xdiode drain receiver supply supply sg13_lv_pmos w=64u l=1u ng=32
Xcascode receiver cascode drain supply sg13_lv_pmos w=32u l=1u ng=16
Xcascode_sink cascode vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1
Xcascode_diode cascode cascode supply supply sg13_lv_pmos w=2u l=1.5u ng=1

* Each switch of the detector costs a convergence from zero, so the high window comes down from 7.4
* to 3.6 units and the low one from 3.4 to 0, leaving out the switch, where no input is judged.
* Every judged input is a point of the sweep. A step of 0.1 unit across a trip sends ngspice back to
* a convergence from zero, and so did 0.02 unit at trip1 and at the fast corner. The high window runs first, because the operating
* point at 0 units failed from zero at ss and -40 C on the extracted cells. No judged input is the
* first point of a window: at tt and -40 C the point that followed a convergence from zero read
* 312.9% at 7.3 units, where the sweep reads 299.5% on either side of it. The high window starts on
* ngspice's dynamic gmin stepping, which took a quarter of the iterations of source stepping there,
* and the low window on source stepping, which took half those of gmin stepping from the end of the
* high window. The scale is the input rounded to 0.01 unit, because the node that carries it settles
* only to the solver's tolerance (4.4000020 units in one sample).
.control
set wr_singlescale
set wr_vecnames
dc Vhigh 0 92 1
let share = 100 * i(Vout) / -i(Vyard)
let input = floor(100 * v(units) + 0.5) / 100
setscale input
wrdata mod4_levels_high_down.txt share

option gminsteps=0
alter Vwindow dc = 0
dc Vlow 0 88 1
let share = 100 * i(Vout) / -i(Vyard)
let input = floor(100 * v(units) + 0.5) / 100
setscale input
wrdata mod4_levels_low_down.txt share
.endc

.end
