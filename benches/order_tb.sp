reference pulse, VDD_LV first
* supplies: VDD_LV ramps first, then VDD
Vdd vdd_src 0 pwl(0 0 0.5u 0 1.5u {vdd})
Rdd vdd_src vdd 1
Vddlv vddlv_src 0 pwl(0 0 0.3u {vdd_lv})
Rddlv vddlv_src vdd_lv 1

.include $ROOT/benches/pulse_body.inc
