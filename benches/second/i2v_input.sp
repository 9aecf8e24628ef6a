skv_i2v input diode under its cascode, sourcing a fixed current, with the cascode gate from the mirror diode

* tests/test_i2v_second.py rewrites this line with the currents that it needs
.param input_ua=70.385 mirror_ua=10.055
Vsupply supply 0 {vdd}
Iin in 0 {input_ua * 1e-6}
Imirror mirror 0 {mirror_ua * 1e-6}
Xmirror mirror mirror supply supply sg13_lv_pmos w=2u l=1.5u ng=1
Xdiode drain in supply supply sg13_lv_pmos w=48u l=0.75u ng=24
Xcascode in mirror drain supply sg13_lv_pmos w=16u l=0.5u ng=8

.control
op
let input_mv = 1000 * (v(supply) - v(in))
print input_mv
.endc

.end
