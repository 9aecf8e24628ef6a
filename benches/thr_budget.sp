skv_thr budget of the tail at the OUT side, IN 300 mV above the lowest REF of each corner's process and supply

* REF of skv_i2v at 125 C, its lowest at each corner's process and supply
.include ref.inc
Vsupply supply 0 {vdd}
Xbias supply 0 vbn skv_bias
Vyard yard 0 {vdd/2}
Xyard yard vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0
Vref ref 0 {ref_hot}
Vin in 0 {ref_hot + 0.3}
Xthr in ref out out_n supply 0 vbn skv_thr
Vout receiver out 0
Xreceiver receiver receiver supply supply sg13_lv_pmos w=32u l=0.5u ng=16
Xreceiver_n out_n out_n supply supply sg13_lv_pmos w=32u l=0.5u ng=16

.control
op
let unit = -i(Vyard)
let on_pct = 100 * i(Vout) / unit
let in_mv = 1000 * v(in)
let tail_mv = 1000 * v(xthr.tail)
let foot_mv = 1000 * v(xthr.foot)
let cascode_mv = 1000 * v(xthr.cascode)
print on_pct in_mv tail_mv foot_mv cascode_mv

* device voltages, on the schematic only, where devices keep their names
let xm1_vgs_mv = 1000 * @n.xthr.xm1.nsg13_lv_nmos[vgs]
let xm1_vds_mv = 1000 * @n.xthr.xm1.nsg13_lv_nmos[vds]
let xm1_vdss_mv = 1000 * @n.xthr.xm1.nsg13_lv_nmos[vdss]
let xm4_vgs_mv = 1000 * @n.xthr.xm4.nsg13_lv_nmos[vgs]
let xm4_vds_mv = 1000 * @n.xthr.xm4.nsg13_lv_nmos[vds]
let xm4_vdss_mv = 1000 * @n.xthr.xm4.nsg13_lv_nmos[vdss]
let xm3_vgs_mv = 1000 * @n.xthr.xm3.nsg13_lv_nmos[vgs]
let xm3_vdss_mv = 1000 * @n.xthr.xm3.nsg13_lv_nmos[vdss]
let xm8_vsd_mv = 1000 * (v(supply) - v(xthr.cascode))
let xm8_vdss_mv = 1000 * @n.xthr.xm8.nsg13_lv_pmos[vdss]
print xm1_vgs_mv xm1_vds_mv xm1_vdss_mv xm4_vgs_mv xm4_vds_mv xm4_vdss_mv xm3_vgs_mv xm3_vdss_mv xm8_vsd_mv xm8_vdss_mv
.endc

.end
