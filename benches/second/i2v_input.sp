skv_i2v input diode alone, sourcing a fixed current

* tests/test_i2v_second.py rewrites this line with the current that it needs
.param input_ua=70.385
Vsupply supply 0 {vdd}
Iin in 0 {input_ua * 1e-6}
Xdiode in in supply supply sg13_lv_pmos w=32u l=0.5u ng=16

.control
op
let input_mv = 1000 * (v(supply) - v(in))
print input_mv
.endc

.end
