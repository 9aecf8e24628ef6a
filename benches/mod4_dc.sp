skv_mod4 dc: OUT against IN in units, OUT loaded by the input of a second skv_mod4

Vsupply supply 0 {vdd}
Xbias supply 0 vbn skv_bias
Vyard yard 0 {vdd/2}
Xyard yard vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0

* the input in units of the yardstick, the sweep variable
Vunits units 0 0
Bin in 0 I = v(units) * -i(Vyard)

* the adder on its own supply, so that its power excludes the bias cell and the load
Vdut dut 0 {vdd}
Xmod4 in out dut 0 vbn skv_mod4

* a second adder as the receiver, its own output into a PMOS diode
Vout receiver out 0
Xreceiver receiver next supply 0 vbn skv_mod4
Xnext next next supply supply sg13_lv_pmos w=32u l=0.5u ng=16

* a 4-unit sink without mismatch held at the drain voltage of the adder's own, to read its current
Bsink drain 0 V = v(xmod4.sink)
Xsink drain vbn 0 0 sg13_lv_nmos w=16u l=4u ng=4 mm_ok=0

* Where the receiver's input steps by a unit, ngspice spends most of the sweep in dynamic gmin
* stepping. It is turned off, and source stepping still takes over at a point that fails.
.options gminsteps=0

.control
dc Vunits 0 7.3 0.01
let unit = -i(Vyard)
let share = 100 * i(Vout) / unit
let power = 1e6 * v(dut) * -i(Vdut)
let subtract = 1000 * v(xmod4.subtract)
let sink = 25 * -i(Bsink) / unit
let sink_drain = 1000 * v(xmod4.sink)
let input = 1000 * (v(dut) - v(in))

* the transfer curve for skarv.measure, which finds the level errors
set wr_singlescale
set wr_vecnames
wrdata mod4_dc.txt share

meas dc power_uw max power
meas dc input7_mv find input at=7
let ref = 1000 * v(xmod4.REF)
let detect = 1000 * v(xmod4.detect)
meas dc ref_mv find ref at=0
meas dc detect3p3_mv find detect at=3.3
meas dc detect3p7_mv find detect at=3.7

* the subtraction node, the 4-unit sink's current in % of 4 units and its drain, at each centre and at 4.3
meas dc subtract0_mv find subtract at=0
meas dc subtract1_mv find subtract at=1
meas dc subtract2_mv find subtract at=2
meas dc subtract3_mv find subtract at=3
meas dc subtract4_mv find subtract at=4
meas dc subtract4p3_mv find subtract at=4.3
meas dc subtract5_mv find subtract at=5
meas dc subtract6_mv find subtract at=6
meas dc subtract7_mv find subtract at=7
meas dc sink0_pct find sink at=0
meas dc sink1_pct find sink at=1
meas dc sink2_pct find sink at=2
meas dc sink3_pct find sink at=3
meas dc sink4_pct find sink at=4
meas dc sink4p3_pct find sink at=4.3
meas dc sink5_pct find sink at=5
meas dc sink6_pct find sink at=6
meas dc sink7_pct find sink at=7
meas dc drain0_mv find sink_drain at=0
meas dc drain1_mv find sink_drain at=1
meas dc drain2_mv find sink_drain at=2
meas dc drain3_mv find sink_drain at=3
meas dc drain4_mv find sink_drain at=4
meas dc drain4p3_mv find sink_drain at=4.3
meas dc drain5_mv find sink_drain at=5
meas dc drain6_mv find sink_drain at=6
meas dc drain7_mv find sink_drain at=7
.endc

.end
