break-before-make order of nov alone
* ramp VDD
Vdd vdd_src 0 pwl(0 0 1u {vdd})
Rdd vdd_src vdd 1

* drive the requests as the shifters do
* Requests start at 3.0 us (reference), 3.3 us (third level), 3.6 us (two
* level), 3.8 us (doubled alone), 4.0 us (ground, then supply) and 4.15 us
* (doubled with OUT low, which must leave every gate as in off, with the
* latch held by SETON and SETOFF together).
.param te=0.3n h={vdd}
Vs req_s 0 pwl(0 0 3000n 0 '3000n+te' h 3030n h '3030n+te' 0
+ 3300n 0 '3300n+te' h 3330n h '3330n+te' 0 3360n 0 '3360n+te' h 3390n h '3390n+te' 0
+ 3600n 0 '3600n+te' h 3630n h '3630n+te' 0
+ 4030n 0 '4030n+te' h 4060n h '4060n+te' 0)
Vd req_d 0 pwl(0 0 3030n 0 '3030n+te' h 3060n h '3060n+te' 0
+ 3330n 0 '3330n+te' h 3360n h '3360n+te' 0
+ 3800n 0 '3800n+te' h 3830n h '3830n+te' 0
+ 4150n 0 '4150n+te' h 4180n h '4180n+te' 0)
Vg req_g 0 pwl(0 0 3060n 0 '3060n+te' h 3090n h '3090n+te' 0
+ 3390n 0 '3390n+te' h 3420n h '3420n+te' 0
+ 3630n 0 '3630n+te' h 3660n h '3660n+te' 0
+ 4000n 0 '4000n+te' h 4030n h '4030n+te' 0)

* hold OUT at VDD, Cf charged, then at ground from 4.1 us
Bout out_src 0 v = 'time < 4100n ? v(vdd) : 0'
Rout out_src out 1k
Xnov req_s req_d req_g out g1 g2b gpab seton setoff g3 g4 vdd 0 nov

* load the gates
Cg1 g1 0 0.33p $ estimate: M1, nfet 200 um
Cg2b g2b 0 0.06p $ estimate: M2, pfet 40 um
Cgpab gpab 0 0.15p $ estimate: MPa, pfet 100 um
Cg3 g3 0 0.08p $ estimate: M3, nfet 50 um
Cg4 g4 0 0.08p $ estimate: M4, nfet 50 um
Cseton seton 0 0.02p $ estimate: latch set device
Csetoff setoff 0 0.02p $ estimate: latch reset device

.control
set num_threads=1
save v(vdd) v(vdd_src) i(vdd) v(g1) v(g2b) v(gpab) v(seton) v(setoff) v(g3) v(g4) v(req_s) v(req_d) v(req_g)
tran 20p 4250n 0 0.1n

* take thresholds from the settled supplies
meas tran vdd_v find v(vdd) at=2900n
let vh = vdd_v/2
let v10 = vdd_v*0.1
let v90 = vdd_v*0.9

* check the off phase after each ramp
meas tran pu_g1 find v(g1) at=1400n
meas tran pu_g2b find v(g2b) at=1400n
meas tran pu_gpab find v(gpab) at=1400n
meas tran pu_seton find v(seton) at=1400n
meas tran pu_setoff find v(setoff) at=1400n
meas tran pu_g3 find v(g3) at=1400n
let pu1 = (pu_g1 gt v90) & (pu_g2b gt v90) & (pu_gpab gt v90) & (pu_seton gt v90) & (pu_setoff lt v10) & (pu_g3 lt v10)
meas tran pu_g1 find v(g1) at=2900n
meas tran pu_g2b find v(g2b) at=2900n
meas tran pu_gpab find v(gpab) at=2900n
meas tran pu_seton find v(seton) at=2900n
meas tran pu_setoff find v(setoff) at=2900n
meas tran pu_g3 find v(g3) at=2900n
let pu2 = (pu_g1 gt v90) & (pu_g2b gt v90) & (pu_gpab gt v90) & (pu_seton gt v90) & (pu_setoff lt v10) & (pu_g3 lt v10)
let powerup_ok = pu1 & pu2

* time supply to doubled
let t_gpab = -1
let t_seton = -1
let t_setoff_r = -1
let t_setoff_f = -1
let t_g1 = -1
let t_g2b = -1
meas tran t_gpab when v(gpab)=$&vh rise=1 td=3025n
meas tran t_seton when v(seton)=$&vh fall=1 td=3025n
meas tran t_setoff_r when v(setoff)=$&vh rise=1 td=3025n
meas tran t_setoff_f when v(setoff)=$&vh fall=1 td=3025n
meas tran t_g1 when v(g1)=$&vh fall=1 td=3025n
meas tran t_g2b when v(g2b)=$&vh fall=1 td=3025n
let gap_gpab_setoff_ns = (t_setoff_r - t_gpab)*1e9
let gap_seton_setoff_ns = (t_setoff_r - t_seton)*1e9
let gap_setoff_g1_ns = (t_g1 - t_setoff_f)*1e9
let gap_g1_g2b_ns = (t_g2b - t_g1)*1e9
let setoff_width_ns = (t_setoff_f - t_setoff_r)*1e9

* time the edges
let t_a = -1
let t_b = 1
meas tran t_a when v(g2b)=$&v90 fall=1 td=3025n
meas tran t_b when v(g2b)=$&v10 fall=1 td=3025n
let g2b_fall_ns = (t_b - t_a)*1e9
let t_a = -1
let t_b = 1
meas tran t_a when v(g1)=$&v90 fall=1 td=3025n
meas tran t_b when v(g1)=$&v10 fall=1 td=3025n
let g1_fall_ns = (t_b - t_a)*1e9
let t_a = -1
let t_b = 1
meas tran t_a when v(g1)=$&v10 rise=1 td=3055n
meas tran t_b when v(g1)=$&v90 rise=1 td=3055n
let g1_rise_ns = (t_b - t_a)*1e9
let t_a = -1
let t_b = 1
meas tran t_a when v(g3)=$&v10 rise=1 td=3055n
meas tran t_b when v(g3)=$&v90 rise=1 td=3055n
let g3_rise_ns = (t_b - t_a)*1e9

* time doubled to ground
let t_g2b = -1
let t_g1 = -1
let t_seton = -1
let t_g3 = -1
meas tran t_g2b when v(g2b)=$&vh rise=1 td=3055n
meas tran t_g1 when v(g1)=$&vh rise=1 td=3055n
meas tran t_seton when v(seton)=$&vh rise=1 td=3055n
meas tran t_g3 when v(g3)=$&vh rise=1 td=3055n
let gap_g2b_g1_dg_ns = (t_g1 - t_g2b)*1e9
let gap_g1_seton_dg_ns = (t_seton - t_g1)*1e9
let gap_seton_g3_dg_ns = (t_g3 - t_seton)*1e9

* time doubled to supply
let t_g2b = -1
let t_g1 = -1
let t_seton = -1
let t_gpab = -1
meas tran t_g2b when v(g2b)=$&vh rise=1 td=3355n
meas tran t_g1 when v(g1)=$&vh rise=1 td=3355n
meas tran t_seton when v(seton)=$&vh rise=1 td=3355n
meas tran t_gpab when v(gpab)=$&vh fall=1 td=3355n
let gap_g2b_g1_ds_ns = (t_g1 - t_g2b)*1e9
let gap_g1_seton_ds_ns = (t_seton - t_g1)*1e9
let gap_seton_gpab_ds_ns = (t_gpab - t_seton)*1e9

* time supply to ground, twice
let t_gpab = -1
let t_g3 = -1
meas tran t_gpab when v(gpab)=$&vh rise=1 td=3385n
meas tran t_g3 when v(g3)=$&vh rise=1 td=3385n
let gap_gpab_g3_sg_ns = (t_g3 - t_gpab)*1e9
let t_gpab = -1
let t_g3 = -1
meas tran t_gpab when v(gpab)=$&vh rise=1 td=3625n
meas tran t_g3 when v(g3)=$&vh rise=1 td=3625n
let gap_gpab_g3_sg2_ns = (t_g3 - t_gpab)*1e9

* time off to doubled and back
let t_seton = -1
let t_setoff_r = -1
let t_setoff_f = -1
let t_g1 = -1
let t_g2b = -1
meas tran t_seton when v(seton)=$&vh fall=1 td=3795n
meas tran t_setoff_r when v(setoff)=$&vh rise=1 td=3795n
meas tran t_setoff_f when v(setoff)=$&vh fall=1 td=3795n
meas tran t_g1 when v(g1)=$&vh fall=1 td=3795n
meas tran t_g2b when v(g2b)=$&vh fall=1 td=3795n
let gap_seton_setoff_od_ns = (t_setoff_r - t_seton)*1e9
let gap_setoff_g1_od_ns = (t_g1 - t_setoff_f)*1e9
let gap_g1_g2b_od_ns = (t_g2b - t_g1)*1e9
let t_g2b = -1
let t_g1 = -1
let t_seton = -1
meas tran t_g2b when v(g2b)=$&vh rise=1 td=3825n
meas tran t_g1 when v(g1)=$&vh rise=1 td=3825n
meas tran t_seton when v(seton)=$&vh rise=1 td=3825n
let gap_g2b_g1_do_ns = (t_g1 - t_g2b)*1e9
let gap_g1_seton_do_ns = (t_seton - t_g1)*1e9

* time ground to supply
let t_g3 = -1
let t_gpab = -1
meas tran t_g3 when v(g3)=$&vh fall=1 td=4025n
meas tran t_gpab when v(gpab)=$&vh fall=1 td=4025n
let gap_g3_gpab_gs_ns = (t_gpab - t_g3)*1e9

* time pin to first move
let t_a = -1
let t_b = 1
meas tran t_a when v(req_s)=$&vh rise=1 td=2990n
meas tran t_b when v(gpab)=$&vh fall=1 td=2990n
let latency_s_ns = (t_b - t_a)*1e9
let t_a = -1
let t_b = 1
meas tran t_a when v(req_g)=$&vh rise=1 td=3055n
meas tran t_b when v(g2b)=$&vh rise=1 td=3055n
let latency_g_ns = (t_b - t_a)*1e9

* check that an empty Cf blocks the lift
meas tran dl_g1 min v(g1) from=4150n to=4200n
meas tran dl_g2b min v(g2b) from=4150n to=4200n
meas tran dl_gpab min v(gpab) from=4150n to=4200n
meas tran dl_seton min v(seton) from=4150n to=4200n
meas tran dl_setoff min v(setoff) from=4150n to=4200n
meas tran dl_g3 max v(g3) from=4150n to=4200n
let blocked_ok = (dl_g1 gt v90) & (dl_g2b gt v90) & (dl_gpab gt v90) & (dl_seton gt v90) & (dl_setoff gt v90) & (dl_g3 lt v10)

* judge the order
let gaps = vector(17)
let gaps[0] = gap_gpab_setoff_ns
let gaps[1] = gap_seton_setoff_ns
let gaps[2] = gap_setoff_g1_ns
let gaps[3] = gap_g1_g2b_ns
let gaps[4] = gap_g2b_g1_dg_ns
let gaps[5] = gap_g1_seton_dg_ns
let gaps[6] = gap_seton_g3_dg_ns
let gaps[7] = gap_g2b_g1_ds_ns
let gaps[8] = gap_g1_seton_ds_ns
let gaps[9] = gap_seton_gpab_ds_ns
let gaps[10] = gap_gpab_g3_sg_ns
let gaps[11] = gap_gpab_g3_sg2_ns
let gaps[12] = gap_seton_setoff_od_ns
let gaps[13] = gap_setoff_g1_od_ns
let gaps[14] = gap_g1_g2b_od_ns
let gaps[15] = gap_g2b_g1_do_ns
let gaps[16] = gap_g1_seton_do_ns
let order_ok = (vecmin(gaps) ge 0.5) & (gap_g3_gpab_gs_ns ge 0.5) & (setoff_width_ns gt 0)
let min_gap_ns = min(vecmin(gaps), gap_g3_gpab_gs_ns)

* integrate the reference pulse energy
let p_total = -v(vdd_src)*i(vdd)
meas tran e_total integ p_total from=2990n to=3190n
let energy_pj = e_total*1e12
let energy_loads_pj = (0.33 + 0.06 + 0.15 + 0.08 + 0.02 + 0.02)*vdd_v*vdd_v
let energy_net_pj = energy_pj - energy_loads_pj

* measure settled supply currents
meas tran i_vdd avg i(vdd) from=2800n to=2900n
let idle_vdd_ua = -i_vdd*1e6

print order_ok powerup_ok blocked_ok min_gap_ns
print gap_gpab_setoff_ns gap_seton_setoff_ns gap_setoff_g1_ns gap_g1_g2b_ns
print gap_g2b_g1_dg_ns gap_g1_seton_dg_ns gap_seton_g3_dg_ns
print gap_g2b_g1_ds_ns gap_g1_seton_ds_ns gap_seton_gpab_ds_ns
print gap_gpab_g3_sg_ns gap_gpab_g3_sg2_ns gap_g3_gpab_gs_ns
print gap_seton_setoff_od_ns gap_setoff_g1_od_ns gap_g1_g2b_od_ns gap_g2b_g1_do_ns gap_g1_seton_do_ns
print setoff_width_ns g2b_fall_ns g1_fall_ns g1_rise_ns g3_rise_ns
print latency_s_ns latency_g_ns
print energy_pj energy_net_pj idle_vdd_ua
.endc
.end
