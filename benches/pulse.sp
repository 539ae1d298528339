reference pulse
* supplies: VDD ramps first, then VDD_LV
Vdd vdd_src 0 pwl(0 0 1u {vdd})
Rdd vdd_src vdd 1
Vddlv vddlv_src 0 pwl(0 0 1.2u 0 1.5u {vdd_lv})
Rddlv vddlv_src vdd_lv 1

.include $ROOT/benches/pulse_body.inc
