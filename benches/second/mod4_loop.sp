skv_mod4 loop: gain of the loop that holds the subtraction node, broken at the amplifier's input

* python -m skarv.meter loop runs this deck on a copy of the schematic with a 1 V AC source in series
* with the gate of XM21, and rewrites this line with the input that it needs
.param units=1
Vsupply supply 0 {vdd}
Xbias supply 0 vbn skv_bias
Vyard yard 0 {vdd/2}
Xyard yard vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0
Bin in 0 I = {units} * -i(Vyard)
Xmod4 in out supply 0 vbn skv_mod4
Xreceiver out next supply 0 vbn skv_mod4
Xnext next next supply supply sg13_lv_pmos w=32u l=0.5u ng=16

.control
ac dec 20 1e3 1e10
let loop = -v(xmod4.subtract) / v(xmod4.vloop_meter)
let magnitude = db(loop)
let phase = 180 / 3.14159265 * cph(loop)
meas ac low_db find magnitude at=1e3
meas ac unity_hz when magnitude=0 fall=1
meas ac unity_phase find phase at=unity_hz
let margin_deg = 180 + unity_phase
print margin_deg
.endc

.end
