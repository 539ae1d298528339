idle current in the off state and the ground phase
* supplies: VDD ramps first, then VDD_LV
Vdd vdd_src 0 pwl(0 0 10u {vdd})
Rdd vdd_src vdd 1
Vddlv vddlv_src 0 pwl(0 0 10.2u 0 10.5u {vdd_lv})
Rddlv vddlv_src vdd_lv 1

* off after power-up, then one reference pulse and ground held
Vi1 i1_src 0 pwl(0 0 14000n 0 14000.5n {vdd_lv} 14030n {vdd_lv} 14030.5n 0)
Vi2 i2_src 0 pwl(0 0 14030n 0 14030.5n {vdd_lv} 14060n {vdd_lv} 14060.5n 0)
Vi3 i3_src 0 pwl(0 0 14060n 0 14060.5n {vdd_lv})
Ri1 i1_src i1 1k
Ri2 i2_src i2 1k
Ri3 i3_src i3 1k

* tester lines idle, as with TE low
Rs1 s1 0 1k
Rs2 s2 0 1k
Rs3 s3 0 1k
Rrst div_rst 0 1k
Rclk cmp_clk 0 1k
Ren cmp_en 0 1k
Raz cmp_az 0 1k
Rvref vref 0 50
Cvref vref 0 20p

* pulser
.include $ROOT/cells/pulser.spice
Xdut i1 i2 i3 s1 s2 s3 out vref div_rst cmp_clk cmp_en cmp_az cmp_out vdd vdd_lv 0 pulser

* bench CMUT
Ccmut out 0 2p
Rm out m1 2k
Lm m1 m2 0.92m
Cm m2 0 0.4p

.option method=gear
.control
set num_threads=1
tran 1n 20u 0 20n

* settled off state
meas tran idd_off avg i(vdd) from=13u to=14u
meas tran iddlv_off avg i(vddlv) from=13u to=14u
let off_ua = -(idd_off + iddlv_off)*1e6

* settled ground phase
meas tran idd_ground avg i(vdd) from=19u to=20u
meas tran iddlv_ground avg i(vddlv) from=19u to=20u
let ground_ua = -(idd_ground + iddlv_ground)*1e6

let current_ua = max(off_ua, ground_ua)
print off_ua ground_ua current_ua
.endc
.end
