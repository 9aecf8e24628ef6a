skv_mod4 nodes: capacitance and conductance of the adder's inner nodes, OUT loaded by a second skv_mod4

Vsupply supply 0 {vdd}
Xbias supply 0 vbn skv_bias
Vyard yard 0 {vdd/2}
Xyard yard vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0
Vunits units 0 1
Bin in 0 I = v(units) * -i(Vyard)
Xmod4 in out supply 0 vbn skv_mod4
Xreceiver out next supply 0 vbn skv_mod4
Xnext next next supply supply sg13_lv_pmos w=32u l=0.5u ng=16

* a 1 A probe on each node, switched on one at a time; C is read at 1 GHz, where it dominates the
* admittance, and the conductance at 1 kHz, with every loop of the adder closed
Iin 0 in dc 0 ac 0
Idetect 0 xmod4.detect dc 0 ac 0
Isubtract 0 xmod4.subtract dc 0 ac 0
Igate 0 xmod4.gate dc 0 ac 0
Iremainder 0 xmod4.remainder dc 0 ac 0
Iinto 0 xmod4.into dc 0 ac 0
Isink 0 xmod4.sink dc 0 ac 0
Iout 0 out dc 0 ac 0

.control
let fast = 2 * 3.14159265 * 1e9
op
let unit_ua = -1e6 * i(Vyard)
print unit_ua

* in at 1 unit
alter Vunits dc=1
alter Iin acmag=1
ac dec 1 1e3 1e9
let admittance = 1 / v(in)
let in_c_ff = 1e15 * imag(admittance[6]) / const.fast
let in_g_us = 1e6 * real(admittance[0])
let in_tau_ns = in_c_ff / in_g_us
let in_300mv_ns = in_c_ff * 0.3 / op1.unit_ua
print in_c_ff in_g_us in_tau_ns in_300mv_ns
alter Iin acmag=0

* detect at 3.5 units
alter Vunits dc=3.5
alter Idetect acmag=1
ac dec 1 1e3 1e9
let admittance = 1 / v(xmod4.detect)
let detect_c_ff = 1e15 * imag(admittance[6]) / const.fast
let detect_g_us = 1e6 * real(admittance[0])
let detect_tau_ns = detect_c_ff / detect_g_us
let detect_300mv_ns = detect_c_ff * 0.3 / op1.unit_ua
print detect_c_ff detect_g_us detect_tau_ns detect_300mv_ns
alter Idetect acmag=0

* sink at 4 units
alter Vunits dc=4
alter Isink acmag=1
ac dec 1 1e3 1e9
let admittance = 1 / v(xmod4.sink)
let sink_c_ff = 1e15 * imag(admittance[6]) / const.fast
let sink_g_us = 1e6 * real(admittance[0])
let sink_tau_ns = sink_c_ff / sink_g_us
let sink_300mv_ns = sink_c_ff * 0.3 / op1.unit_ua
print sink_c_ff sink_g_us sink_tau_ns sink_300mv_ns
alter Isink acmag=0

* subtract at 1 units
alter Vunits dc=1
alter Isubtract acmag=1
ac dec 1 1e3 1e9
let admittance = 1 / v(xmod4.subtract)
let subtract_c_ff = 1e15 * imag(admittance[6]) / const.fast
let subtract_g_us = 1e6 * real(admittance[0])
let subtract_tau_ns = subtract_c_ff / subtract_g_us
let subtract_300mv_ns = subtract_c_ff * 0.3 / op1.unit_ua
print subtract_c_ff subtract_g_us subtract_tau_ns subtract_300mv_ns
alter Isubtract acmag=0

* gate at 1 units
alter Igate acmag=1
ac dec 1 1e3 1e9
let admittance = 1 / v(xmod4.gate)
let gate_c_ff = 1e15 * imag(admittance[6]) / const.fast
let gate_g_us = 1e6 * real(admittance[0])
let gate_tau_ns = gate_c_ff / gate_g_us
let gate_300mv_ns = gate_c_ff * 0.3 / op1.unit_ua
print gate_c_ff gate_g_us gate_tau_ns gate_300mv_ns
alter Igate acmag=0

* remainder at 1 units
alter Iremainder acmag=1
ac dec 1 1e3 1e9
let admittance = 1 / v(xmod4.remainder)
let remainder_c_ff = 1e15 * imag(admittance[6]) / const.fast
let remainder_g_us = 1e6 * real(admittance[0])
let remainder_tau_ns = remainder_c_ff / remainder_g_us
let remainder_300mv_ns = remainder_c_ff * 0.3 / op1.unit_ua
print remainder_c_ff remainder_g_us remainder_tau_ns remainder_300mv_ns
alter Iremainder acmag=0

* into at 1 units
alter Iinto acmag=1
ac dec 1 1e3 1e9
let admittance = 1 / v(xmod4.into)
let into_c_ff = 1e15 * imag(admittance[6]) / const.fast
let into_g_us = 1e6 * real(admittance[0])
let into_tau_ns = into_c_ff / into_g_us
let into_300mv_ns = into_c_ff * 0.3 / op1.unit_ua
print into_c_ff into_g_us into_tau_ns into_300mv_ns
alter Iinto acmag=0

* out at 1 units
alter Iout acmag=1
ac dec 1 1e3 1e9
let admittance = 1 / v(out)
let out_c_ff = 1e15 * imag(admittance[6]) / const.fast
let out_g_us = 1e6 * real(admittance[0])
let out_tau_ns = out_c_ff / out_g_us
let out_300mv_ns = out_c_ff * 0.3 / op1.unit_ua
print out_c_ff out_g_us out_tau_ns out_300mv_ns
alter Iout acmag=0

.endc

.end
