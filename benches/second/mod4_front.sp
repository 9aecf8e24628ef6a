skv_mod4 front: the currents of the replica, the 4-unit sink, the common gate and the copy into the converter at one input

* tests/test_mod4_second.py rewrites this line with the input that it needs, and runs the deck on a copy
* of the schematic with sources in series with XM13, XM19, XM20, XM32 and the REF input of XM22
* (skarv.meter), the last of which holds the subtraction node shift above REF
.param units=7 shift=0
Vsupply supply 0 {vdd}
Xbias supply 0 vbn skv_bias
Vyard yard 0 {vdd/2}
Xyard yard vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0

Vunits units 0 {units}
Bin in 0 I = v(units) * -i(Vyard)
Xmod4 in out supply 0 vbn skv_mod4
Vout receiver out 0
Xreceiver receiver next supply 0 vbn skv_mod4
Xnext next next supply supply sg13_lv_pmos w=32u l=0.5u ng=16

.control
op
let unit = -i(Vyard)
let unit_ua = 1e6 * unit
let out_pct = 100 * i(Vout) / unit
let copy_units = -i(v.xmod4.vcopy) / unit
let sink_units = i(v.xmod4.vsink) / unit
let common_units = -i(v.xmod4.vcommon) / unit
let into_units = i(v.xmod4.vinto) / unit
let subtract_mv = 1000 * v(xmod4.subtract)
print unit_ua out_pct copy_units sink_units common_units into_units subtract_mv
.endc

.end
