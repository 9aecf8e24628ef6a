skv_bias VBN load: settling after a 10 uA, 10 ns kick into VBN with 1 and 128 unit tails

* least load: one unit tail
Vsupply_min supply_min 0 {vdd}
Xbias_min supply_min 0 vbn_min skv_bias
Vdrain_min drain_min 0 {vdd/2}
Xunit_min drain_min vbn_min 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0
Vload_min load_min 0 {vdd/2}
Xload_min load_min vbn_min 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1
Ikick_min 0 vbn_min pulse(0 10u 1u 1n 1n 9n 10u)

* greatest load: 128 unit tails
Vsupply_max supply_max 0 {vdd}
Xbias_max supply_max 0 vbn_max skv_bias
Vdrain_max drain_max 0 {vdd/2}
Xunit_max drain_max vbn_max 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0
Vload_max load_max 0 {vdd/2}
Xload_max load_max vbn_max 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=128
Ikick_max 0 vbn_max pulse(0 10u 1u 1n 1n 9n 10u)

.control
tran 0.1n 3u 0 1n
let unit_min = -i(Vdrain_min)
let unit_max = -i(Vdrain_max)

* error against the current just before the kick
meas tran before_min find unit_min at=0.99u
meas tran before_max find unit_max at=0.99u
let error_min = abs(unit_min / before_min - 1)
let error_max = abs(unit_max / before_max - 1)
meas tran peak_min max error_min from=1u to=3u
meas tran peak_max max error_max from=1u to=3u
meas tran end_min find error_min at=3u
meas tran end_max find error_max at=3u

* The last fall through the band exists only if the kick left it and the run came back, so
* it is measured only then. A run that ends outside reads as the whole window, and a kick
* that stays inside settles at once.
let settle_min_ns = 0
let settle_max_ns = 0
if end_min > 0.01
  let settle_min_ns = 2000
else
  if peak_min > 0.01
    meas tran leave_min when error_min=0.01 fall=last
    let settle_min_ns = (leave_min - 1u) * 1e9
  end
end
if end_max > 0.01
  let settle_max_ns = 2000
else
  if peak_max > 0.01
    meas tran leave_max when error_max=0.01 fall=last
    let settle_max_ns = (leave_max - 1u) * 1e9
  end
end
let excursion_min_pct = 100 * peak_min
let excursion_max_pct = 100 * peak_max
print settle_min_ns settle_max_ns excursion_min_pct excursion_max_pct
.endc

.end
