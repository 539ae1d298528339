load on OUT through the supply phase and the lift
* supply
Vdd vdd 0 {vdd}
Vlv vdd_lv 0 {vdd_lv}

* OUT and CB as the lift moves them, Cf taken out of boot and fls
* The latch's supply is a source of its own, so its charge is read apart.
.param lift=0.88 v1={vdd} v2={vdd*(1+lift)} v3={vdd*1.4}
Vout out 0 pwl(0 0 10n 0 20n 'v1' 40n 'v1' 42n 'v2' 70n 'v2' 72n 'v3')
Vlatch ct_latch 0 pwl(0 0 10n 0 20n 'v1' 40n 'v1' 42n 'v2' 70n 'v2' 72n 'v3')
Vcb cb 0 pwl(0 0 40n 0 42n {vdd})

* gates in the order nov makes them
* MPa is on only once OUT has reached VDD, so that it carries no current but
* still kicks OUT as it turns off. M2 stays off so that the source alone lifts CB.
.param tr=0.3n
Vgpab gpab 0 pwl(0 {vdd} 21n {vdd} '21n+tr' 0 30n 0 '30n+tr' {vdd})
Vg1 g1 0 pwl(0 {vdd} 33.5n {vdd} 34.5n 0)
Vg2b g2b 0 {vdd}
Vseton seton 0 pwl(0 {vdd} 30n {vdd} '30n+tr' 0)
Vsetoff setoff 0 pwl(0 0 31n 0 '31n+tr' {vdd} 32.5n {vdd} '32.5n+tr' 0)
Vg3 g3 0 0
Vg4 g4 0 {vdd}

* core without Cf, and the test channel idle as in imaging
Xboot out cb g1 g2b gpab gpb seton vdd 0 boot_open
Xfls ct_latch cb seton setoff gpb gpbb vdd 0 fls_open
Xstack out g3 g4 vdd 0 ostack
Xtdiv out tap vref refs 0 vdd_lv 0 tdiv
Xcmp tap refs 0 0 0 cmp_out vdd_lv 0 cmp
Rvref vref 0 50
Cvref vref 0 20p

.option method=gear
.control
set num_threads=1
tran 0.01n 95n
meas tran q_t1 integ i(vout) from=5n to=20.9n
meas tran q_lift integ i(vout) from=38n to=50n
meas tran q_latch integ i(vlatch) from=25n to=50n
meas tran q_setoff integ i(vout) from=25n to=38n
meas tran q_cb integ i(vcb) from=38n to=50n
meas tran i_out avg i(vout) from=60n to=70n
meas tran i_latch avg i(vlatch) from=60n to=70n
meas tran i_out_low avg i(vout) from=85n to=95n
meas tran i_latch_low avg i(vlatch) from=85n to=95n
meas tran v_3 find v(out) at=90n
meas tran v_1 find v(out) at=30n
meas tran v_2 find v(out) at=50n
meas tran cb_2 find v(cb) at=50n

* take out the steady currents: NW's resistor after the lift, the latch's from SETOFF on
* The latch's charge is what both sources give from MPa's turn-off to the end
* of the lift beyond OUT's own load, because part of it (MPb's gate to CT)
* returns to OUT, and MPa's turn-off kicks charge into OUT.
let ctop_low_pf = -1e12*q_t1/v_1
let ctop_high_pf = -1e12*(q_lift - i_out*8n)/(v_2 - v_1)
let latch_pc = -1e12*(q_latch + q_setoff + q_lift - i_latch*19n - i_out*8n) - ctop_high_pf*(v_2 - v_1)
let cbot_pf = -1e12*q_cb/cb_2

* split the leakage into a conductance from OUT to VDD and a rest
* NW's and GPB's resistors carry most of it, so the doubled level droops
* towards VDD rather than along a line.
let leak_high_ua = -1e6*(i_out + i_latch)
let leak_low_ua = -1e6*(i_out_low + i_latch_low)
let leak_us = (leak_high_ua - leak_low_ua)/(v_2 - v_3)
let leak_ua = leak_high_ua - leak_us*(v_2 - v_1)
print ctop_low_pf ctop_high_pf latch_pc cbot_pf leak_ua leak_us leak_high_ua leak_low_ua
.endc
.end
