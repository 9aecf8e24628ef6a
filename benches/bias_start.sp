skv_bias start-up: unit current 2 us after a 100 ns supply ramp with 128 and with 1 unit tail on VBN, and the start time with 128

Vsupply supply 0 pwl(0 0 100n {vdd})
Xbias supply 0 vbn skv_bias
Vdrain drain 0 pwl(0 0 100n {vdd/2})
Xunit drain vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0
Vload load 0 pwl(0 0 100n {vdd/2})
Xload load vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=128

* the same start with the least load, one unit tail
Vsupply_light supply_light 0 pwl(0 0 100n {vdd})
Xbias_light supply_light 0 vbn_light skv_bias
Vdrain_light drain_light 0 pwl(0 0 100n {vdd/2})
Xunit_light drain_light vbn_light 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0

* dc reference at full supply
Vsupply_dc supply_dc 0 {vdd}
Xbias_dc supply_dc 0 vbn_dc skv_bias
Vdrain_dc drain_dc 0 {vdd/2}
Xunit_dc drain_dc vbn_dc 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0
Vload_dc load_dc 0 {vdd/2}
Xload_dc load_dc vbn_dc 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=128

* The cell also has a zero-current operating point. The nodeset steers the
* reference to the conducting one, even for a cell whose start-up is broken.
.nodeset v(xbias_dc.b)=0.8 v(xbias_dc.p)=0.7 v(xbias_dc.a)=0.44

.control
op
let unit_dc = -i(Vdrain_dc)
set unit_dc_value = "$&unit_dc"

* uic: every node starts at 0 V
tran 1n 2u 0 5n uic
let unit = -i(Vdrain)
let unit_light = -i(Vdrain_light)
meas tran unit_2us find unit at=2u
meas tran unit_light_2us find unit_light at=2u
let unit_dc_ua = $unit_dc_value * 1e6

* a reference that found no current cannot scale the figures
let start_ns = 2000
if unit_dc_ua < 1
  echo "the dc reference carries no current"
  let start_ratio = 0
  let start_light_ratio = 0
else
  let start_ratio = unit_2us / $unit_dc_value
  let start_light_ratio = unit_light_2us / $unit_dc_value

  * start time: from the ramp's start until the unit with 128 tails stays above 95%; a unit
  * still below 95% at 2 us reads as the whole window
  if start_ratio >= 0.95
    let reached = unit / $unit_dc_value
    meas tran reach_95 when reached=0.95 cross=last
    let start_ns = reach_95 * 1e9
  end
end
print start_ratio start_light_ratio unit_dc_ua start_ns
.endc

.end
