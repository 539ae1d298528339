device stress at the top supply
* supplies: VDD ramps first, then VDD_LV
Vdd vdd_src 0 pwl(0 0 1u {vdd})
Rdd vdd_src vdd 1
Vddlv vddlv_src 0 pwl(0 0 1.2u 0 1.5u {vdd_lv})
Rddlv vddlv_src vdd_lv 1

* pins: three reference pulses, a third level, doubled off supply, two levels
Vi1 i1_src 0 pwl(0 0 2000n 0 2000.5n {vdd_lv} 2030n {vdd_lv} 2030.5n 0 3000n 0
+ 3000.5n {vdd_lv} 3030n {vdd_lv} 3030.5n 0 4000n 0 4000.5n {vdd_lv}
+ 4030n {vdd_lv} 4030.5n 0 5000n 0 5000.5n {vdd_lv} 5030n {vdd_lv}
+ 5030.5n 0 5060n 0 5060.5n {vdd_lv} 5090n {vdd_lv} 5090.5n 0 7000n 0
+ 7000.5n {vdd_lv} 7030n {vdd_lv} 7030.5n 0)
Vi2 i2_src 0 pwl(0 0 2030n 0 2030.5n {vdd_lv} 2060n {vdd_lv} 2060.5n 0 3030n 0
+ 3030.5n {vdd_lv} 3060n {vdd_lv} 3060.5n 0 4030n 0 4030.5n {vdd_lv}
+ 4060n {vdd_lv} 4060.5n 0 5030n 0 5030.5n {vdd_lv} 5060n {vdd_lv}
+ 5060.5n 0 6000n 0 6000.5n {vdd_lv} 6030n {vdd_lv} 6030.5n 0)
Vi3 i3_src 0 pwl(0 0 2060n 0 2060.5n {vdd_lv} 2090n {vdd_lv} 2090.5n 0 3060n 0
+ 3060.5n {vdd_lv} 3090n {vdd_lv} 3090.5n 0 4060n 0 4060.5n {vdd_lv}
+ 4090n {vdd_lv} 4090.5n 0 5090n 0 5090.5n {vdd_lv} 5120n {vdd_lv}
+ 5120.5n 0 6030n 0 6030.5n {vdd_lv} 6060n {vdd_lv} 6060.5n 0 7030n 0
+ 7030.5n {vdd_lv} 7060n {vdd_lv} 7060.5n 0)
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
tran 0.05n 7.3u 0 1n
let cb = v(xdut.cb)
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata stress.dat all
.endc
.end
