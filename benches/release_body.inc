* release to receive on the pulser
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

* transient
* Keep the 1 ns step limit through the holds and floats too, because gear
* damps the arm's 120 ns ringing numerically at longer steps.
.option method=gear
.control
set num_threads=1
save v(i1) v(i2) v(i3) v(out) v(m2) i(lm)
tran 0.05n $&tstop 0 1n

* find the arm's charge envelope from the energy in Cm and Lm
let q_arm = sqrt((0.4e-12 * v(m2))^2 + 0.92e-3 * 0.4e-12 * i(lm)^2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata release.dat i1 i2 i3 out q_arm
.endc
.end
