Test mode with the sequencer
* supplies: VDD ramps first, then VDD_LV
Vdd vdd_src 0 pwl(0 0 1u {vdd})
Rdd vdd_src vdd 1
Vddlv vddlv_src 0 pwl(0 0 1.2u 0 1.5u {vdd_lv})
Rddlv vddlv_src vdd_lv 1

* imaging pins
* One 30 ns I1 pulse leaves OUT floating at VDD before the first frame, the
* case in which the divider would take its zero at the supply level.
.param te=0.5n h={vdd_lv}
Vi1 i1_src 0 pwl(0 0 2u 0 '2u+te' h 2030n h '2030n+te' 0)
Ri1 i1_src i1 1k
Ri2 i2 0 1k
Ri3 i3 0 1k

* tester timing
* TCK edge n of a frame rises at f + n*period, and TE and TDI change on the
* falling edge before it. With T1 = T2 = 3 periods, S3 first rises on edge 21.
* TCK stops once DIV_RST has risen and restarts in a burst at b1, b2 and b3,
* 2.5 us apart as in the pulse bench, so the CMUT's ring decays between the
* pulses. The sequencer holds its state and nothing else sees TCK, so the gaps
* save time steps only. Each burst paces one pulse, stores the offset, fires
* the pulse and runs until the next DIV_RST, or through the flags on TDO after
* the last pulse.
.param period=10n spacing=2.5u k_nom=0.0737
.param f1=2.1u b11='f1 + spacing' b12='b11 + spacing' b13='b12 + spacing'
.param f2='b13 + 36*period' b21='f2 + spacing' b22='b21 + spacing' b23='b22 + spacing'
.param stop='b23 + 32*period'
.param supply_ref='k_nom*0.95*vdd' doubled_ref='k_nom*1.75*vdd' ground_ref='k_nom*0.1*vdd'
.param outside_ref='k_nom*2.0*vdd'

* tester clock bursts
Vtck1 tck_src tck2 pulse(0 h 'f1 - 2*period - te/2' te te 'period/2 - te' period 41)
Vtck2 tck2 tck3 pulse(0 h 'b11 - te/2' te te 'period/2 - te' period 27)
Vtck3 tck3 tck4 pulse(0 h 'b12 - te/2' te te 'period/2 - te' period 27)
Vtck4 tck4 tck5 pulse(0 h 'b13 - te/2' te te 'period/2 - te' period 31)
Vtck5 tck5 tck6 pulse(0 h 'f2 - 2*period - te/2' te te 'period/2 - te' period 41)
Vtck6 tck6 tck7 pulse(0 h 'b21 - te/2' te te 'period/2 - te' period 27)
Vtck7 tck7 tck8 pulse(0 h 'b22 - te/2' te te 'period/2 - te' period 27)
Vtck8 tck8 0 pulse(0 h 'b23 - te/2' te te 'period/2 - te' period 31)

* tester enable and data
* After the start bit, T1 and T2 go in MSB first (8'd3 each). TDI rises on the
* first falling edge of each burst to pace its pulse.
Vte te_src 0 pwl(0 0 'f1+5n' 0 'f1+5n+te' h 'b13+29*period+5n' h 'b13+29*period+5n+te' 0
+ 'f2+5n' 0 'f2+5n+te' h)
Vtdi tdi_src 0 pwl(0 0
+ 'f1+4*period+5n' 0 'f1+4*period+5n+te' h 'f1+5*period+5n' h 'f1+5*period+5n+te' 0
+ 'f1+11*period+5n' 0 'f1+11*period+5n+te' h 'f1+13*period+5n' h 'f1+13*period+5n+te' 0
+ 'f1+19*period+5n' 0 'f1+19*period+5n+te' h 'f1+21*period+5n' h 'f1+21*period+5n+te' 0
+ 'b11+5n' 0 'b11+5n+te' h 'b11+4*period+5n' h 'b11+4*period+5n+te' 0
+ 'b12+5n' 0 'b12+5n+te' h 'b12+4*period+5n' h 'b12+4*period+5n+te' 0
+ 'b13+5n' 0 'b13+5n+te' h 'b13+4*period+5n' h 'b13+4*period+5n+te' 0
+ 'f2+4*period+5n' 0 'f2+4*period+5n+te' h 'f2+5*period+5n' h 'f2+5*period+5n+te' 0
+ 'f2+11*period+5n' 0 'f2+11*period+5n+te' h 'f2+13*period+5n' h 'f2+13*period+5n+te' 0
+ 'f2+19*period+5n' 0 'f2+19*period+5n+te' h 'f2+21*period+5n' h 'f2+21*period+5n+te' 0
+ 'b21+5n' 0 'b21+5n+te' h 'b21+4*period+5n' h 'b21+4*period+5n+te' 0
+ 'b22+5n' 0 'b22+5n+te' h 'b22+4*period+5n' h 'b22+4*period+5n+te' 0
+ 'b23+5n' 0 'b23+5n+te' h 'b23+4*period+5n' h 'b23+4*period+5n+te' 0)

* tester reference
* The first frame makes each setting two periods after S3 rises, once the
* previous strobe has been read. The second frame makes each setting in the
* pacing wait, the latest a tester may, and sets the doubled screen at 2.0
* VDD, above any good level. The comparator stores its offset after the
* pacing edge in both.
Vref ref_src 0 pwl(0 0
+ 'f1+23*period' 0 'f1+23*period+te' {supply_ref}
+ 'b11+22*period' {supply_ref} 'b11+22*period+te' {doubled_ref}
+ 'b12+22*period' {doubled_ref} 'b12+22*period+te' {ground_ref}
+ 'f2+40*period' {ground_ref} 'f2+40*period+te' {supply_ref}
+ 'b21+28*period' {supply_ref} 'b21+28*period+te' {outside_ref}
+ 'b22+28*period' {outside_ref} 'b22+28*period+te' {ground_ref})

* tester pins, 50 ohm and 20 pF each
Rtck tck_src tck 50
Ctck tck 0 20p
Rte te_src te 50
Cte te 0 20p
Rtdi tdi_src tdi 50
Ctdi tdi 0 20p
Rref ref_src vref 50
Cref vref 0 20p
Rtdo tdo_drive tdo 50
Ctdo tdo 0 20p

* sequencer in Icarus
* Bridge and model delays are set to the least allowed, so the sequencer's
* outputs change on the TCK edge and reach the pins through 0.5 ns edges.
aread [tck te tdi cmp_out] [tck_d te_d tdi_d cmp_out_d] read_pins
.model read_pins adc_bridge in_low={vdd_lv/2} in_high={vdd_lv/2} rise_delay=1p fall_delay=1p
aseq [tck_d te_d tdi_d cmp_out_d] [tdo_d s1_d s2_d s3_d rst_d clk_d en_d az_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/seq.vvp"] delay=1p
adrive [tdo_d s1_d s2_d s3_d rst_d clk_d en_d az_d]
+ [tdo_drive s1_src s2_src s3_src rst_src clk_src en_src az_src] drive_pins
.model drive_pins dac_bridge out_low=0 out_high={vdd_lv} out_undef={vdd_lv/2} t_rise=0.5n t_fall=0.5n
Rs1 s1_src s1 1k
Rs2 s2_src s2 1k
Rs3 s3_src s3 1k
Rrst rst_src div_rst 1k
Rclk clk_src cmp_clk 1k
Ren en_src cmp_en 1k
Raz az_src cmp_az 1k
Cseq cmp_out 0 20f $ estimate, wire and sequencer input

* pulser
.include $ROOT/cells/pulser.spice
Xdut i1 i2 i3 s1 s2 s3 out vref div_rst cmp_clk cmp_en cmp_az cmp_out vdd vdd_lv 0 pulser

* bench CMUT
Ccmut out 0 2p
Rm out m1 2k
Lm m1 m2 0.92m
Cm m2 0 0.4p

.option method=gear
.tran 0.05n 'stop' 0 1n
.control
set num_threads=1
save v(te) v(tck) v(tdo) v(cmp_clk) v(div_rst) v(out) v(vdd) v(vdd_lv)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata testmode.dat te tck tdo cmp_clk div_rst out vdd vdd_lv
.endc
.end
