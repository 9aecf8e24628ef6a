skv_bias second method: operating point, supply sweep and admittance of VBN under 128 unit tails

* cell alone, its yardstick drain held at half the supply
Vstep step 0 1
Esupply supply 0 step 0 {vdd}
Xbias supply 0 vbn skv_bias
Edrain drain 0 supply 0 0.5
Xunit drain vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0

* cell with its greatest load, probed on VBN
Vsupply_load supply_load 0 {vdd}
Xbias_load supply_load 0 vbn_load skv_bias
Vdrain_load drain_load 0 {vdd/2}
Xunit_load drain_load vbn_load 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0
Vtails tails 0 {vdd/2}
Xtails tails vbn_load 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=128
Iprobe 0 vbn_load dc 0 ac 1

.control
op
let unit_ua = -i(Edrain) * 1e6
let a_mv = v(xbias.a) * 1e3
let loaded_ua = -i(Vdrain_load) * 1e6
print unit_ua a_mv loaded_ua

* supply stepped 10% up in one sweep
dc Vstep 1 1.1 0.1
let swept = -i(Edrain)
let sweep_line_pct = 100 * abs(swept[1] / swept[0] - 1)
print sweep_line_pct

* VBN admittance: conductance and transconductance well below its pole, capacitance well above
ac lin 1 1k 1k
let admittance = 1 / v(vbn_load)
let vbn_g_us = real(admittance) * 1e6
let unit_gm_us = real(-i(Vdrain_load) / v(vbn_load)) * 1e6
print vbn_g_us unit_gm_us
ac lin 1 100meg 100meg
let admittance = 1 / v(vbn_load)
let vbn_c_pf = imag(admittance) / (2 * pi * 100e6) * 1e12
print vbn_c_pf
.endc

.end
