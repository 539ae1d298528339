device stress at the top supply
* supplies: VDD ramps in 10 us, then VDD_LV
Vdd vdd_src 0 pwl(0 0 10u {vdd})
Rdd vdd_src vdd 1
Vddlv vddlv_src 0 pwl(0 0 10.2u 0 10.5u {vdd_lv})
Rddlv vddlv_src vdd_lv 1

* phase pins, one case a microsecond
* 12, 13 and 14 us: reference pulses. 15 us: a third level after T2.
* 16 us: doubled after a ground phase. 17 us: doubled after a 2 ns I1 that
* follows a ground phase. 18 us: two levels. 19 us: a 2 ns off gap between
* I1 and I2, which must still double.
* Each case ends in the ground hold that the datasheet asks for before OUT
* is released, because the release itself has benches of its own.
.param te=0.5n h={vdd_lv} hold=0.7u
Vi1 i1_src 0 pwl(0 0
+ 12000n 0 '12000n+te' h 12030n h '12030n+te' 0
+ 13000n 0 '13000n+te' h 13030n h '13030n+te' 0
+ 14000n 0 '14000n+te' h 14030n h '14030n+te' 0
+ 15000n 0 '15000n+te' h 15030n h '15030n+te' 0 15060n 0 '15060n+te' h 15090n h '15090n+te' 0
+ 17030n 0 '17030n+te' h 17032n h '17032n+te' 0
+ 18000n 0 '18000n+te' h 18030n h '18030n+te' 0
+ 19000n 0 '19000n+te' h 19030n h '19030n+te' 0)
Vi2 i2_src 0 pwl(0 0
+ 12030n 0 '12030n+te' h 12060n h '12060n+te' 0
+ 13030n 0 '13030n+te' h 13060n h '13060n+te' 0
+ 14030n 0 '14030n+te' h 14060n h '14060n+te' 0
+ 15030n 0 '15030n+te' h 15060n h '15060n+te' 0
+ 16030n 0 '16030n+te' h 16060n h '16060n+te' 0
+ 17032n 0 '17032n+te' h 17062n h '17062n+te' 0
+ 19032n 0 '19032n+te' h 19062n h '19062n+te' 0)
Vi3 i3_src 0 pwl(0 0
+ 12060n 0 '12060n+te' h '12060n+hold' h '12060n+hold+te' 0
+ 13060n 0 '13060n+te' h '13060n+hold' h '13060n+hold+te' 0
+ 14060n 0 '14060n+te' h '14060n+hold' h '14060n+hold+te' 0
+ 15090n 0 '15090n+te' h '15090n+hold' h '15090n+hold+te' 0
+ 16000n 0 '16000n+te' h 16030n h '16030n+te' 0 16060n 0 '16060n+te' h '16060n+hold' h '16060n+hold+te' 0
+ 17000n 0 '17000n+te' h 17030n h '17030n+te' 0 17062n 0 '17062n+te' h '17062n+hold' h '17062n+hold+te' 0
+ 18030n 0 '18030n+te' h '18030n+hold' h '18030n+hold+te' 0
+ 19062n 0 '19062n+te' h '19062n+hold' h '19062n+hold+te' 0)
Ri1 i1_src i1 1k
Ri2 i2_src i2 1k
Ri3 i3_src i3 1k

* test-mode pulse at 20 us, TCK period 10 ns
* DIV_RST rises four periods into S3 and falls one period before S1, CMP_AZ
* sits inside it, CMP_CLK strobes where S2 falls, and DIV_RST rises again
* only once S3 has been high four periods.
Vs1 s1_src 0 pwl(0 0 20130n 0 '20130n+te' h 20160n h '20160n+te' 0)
Vs2 s2_src 0 pwl(0 0 20160n 0 '20160n+te' h 20190n h '20190n+te' 0)
Vs3 s3_src 0 pwl(0 0 20000n 0 '20000n+te' h 20130n h '20130n+te' 0 20190n 0 '20190n+te' h)
Vrst rst_src 0 pwl(0 0 20040n 0 '20040n+te' h 20120n h '20120n+te' 0 20230n 0 '20230n+te' h)
Vclk clk_src 0 pwl(0 0 20190n 0 '20190n+te' h 20200n h '20200n+te' 0)
Ven en_src 0 pwl(0 0 20000n 0 '20000n+te' h)
Vaz az_src 0 pwl(0 0 20050n 0 '20050n+te' h 20100n h '20100n+te' 0)
Rs1 s1_src s1 1k
Rs2 s2_src s2 1k
Rs3 s3_src s3 1k
Rrst rst_src div_rst 1k
Rclk clk_src cmp_clk 1k
Ren en_src cmp_en 1k
Raz az_src cmp_az 1k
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
tran 0.05n 20.5u 0 1n
let cb = v(xdut.cb)
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata stress.dat all
.endc
.end
