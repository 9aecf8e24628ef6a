skv_mod4 budget: the converter's input current and trip3 on either side of 2.5 and 6.5 units of input

* skarv.budget runs this deck on a copy of the schematic with 0 V sources in series with the drains of
* XM13, XM18, XM20, XM31, XM32, XM39 and XM40 (skarv.meter); the converter's input is the current of
* XM32 less the half unit that XM40 sources into it. It sets mm_ok=0 on the devices that a run
* leaves without mismatch, the receiver's among them. The edges at 215% and 285% are 15% of a unit off
* levels 2 and 3, the limit of mod4_off_level_mismatch, which skarv.budget checks.
Vsupply supply 0 {vdd}
Xbias supply 0 vbn skv_bias
Vyard yard 0 {vdd/2}
Xyard yard vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0

Vunits units 0 0
Bin in 0 I = v(units) * -i(Vyard)
Xmod4 in out supply 0 vbn skv_mod4

* receiver input, drawn as the input diode, its cascode and their bias in skv_mod4
Vout receiver out 0
XR1 rdrain receiver supply supply sg13_lv_pmos w=64u l=1u ng=32
XR11 receiver rbias rdrain supply sg13_lv_pmos w=32u l=1u ng=16
XR14 rbias vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1
XR15 rbias rbias supply supply sg13_lv_pmos w=2u l=1.5u ng=1

.control
* low window: trip3 with the tail steered into VDD
dc Vunits 2 3 0.01
let unit = -i(Vyard)
let into = (i(v.xmod4.vinto) + i(v.xmod4.vback)) / unit
let out = 100 * i(Vout) / unit
let lead = v(xmod4.t3) - v(xmod4.ref)
let copy = -i(v.xmod4.vcopy) / unit
let tail = i(v.xmod4.vtail) / unit
let stand = -i(v.xmod4.vstand) / unit
let back = -i(v.xmod4.vback) / unit
let diode = i(v.xmod4.vdiode) / unit
meas dc into2p3 find into at=2.3
meas dc into2p7 find into at=2.7
meas dc out2p3 find out at=2.3
meas dc out2p7 find out at=2.7
meas dc trip3_low find into when out=250
meas dc below_low find into when out=215
meas dc above_low find into when out=285
meas dc own3_low find into when lead=0
meas dc copy2p3 find copy at=2.3
meas dc tail2p3 find tail at=2.3
meas dc stand2p3 find stand at=2.3
meas dc back2p3 find back at=2.3
meas dc diode2p3 find diode at=2.3

* high window: the same with the 4-unit tail on the subtraction node
dc Vunits 6 7 0.01
let unit = -i(Vyard)
let into = (i(v.xmod4.vinto) + i(v.xmod4.vback)) / unit
let out = 100 * i(Vout) / unit
let lead = v(xmod4.t3) - v(xmod4.ref)
let copy = -i(v.xmod4.vcopy) / unit
let tail = i(v.xmod4.vtail) / unit
let stand = -i(v.xmod4.vstand) / unit
let back = -i(v.xmod4.vback) / unit
let diode = i(v.xmod4.vdiode) / unit
meas dc into6p3 find into at=6.3
meas dc into6p7 find into at=6.7
meas dc out6p3 find out at=6.3
meas dc out6p7 find out at=6.7
meas dc trip3_high find into when out=250
meas dc below_high find into when out=215
meas dc above_high find into when out=285
meas dc own3_high find into when lead=0
meas dc copy6p3 find copy at=6.3
meas dc tail6p3 find tail at=6.3
meas dc stand6p3 find stand at=6.3
meas dc back6p3 find back at=6.3
meas dc diode6p3 find diode at=6.3
.endc

.end
