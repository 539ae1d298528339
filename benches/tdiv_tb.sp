Divider ratio and replica injection
* supplies
Vlv lv_source 0 {vdd_lv}
Rlv lv_source vdd_lv 1

* reset released 10 ns before OUT rises
Vrst rst_source 0 pwl(0 {vdd_lv} 120n {vdd_lv} 120.5n 0)
Rrst rst_source div_rst 1k

* OUT through the pulser's output resistance: ground, then VDD, then 2 VDD
Vdrive drive 0 pwl(0 0 130n 0 132n {vdd} 200n {vdd} 202n '2*vdd')
Rpulser drive out 150
Ccmut out 0 2p

* tester reference pin
Vtester tester 0 0.3
Rpin tester vref 50
Cpin vref 0 20p

* divider
Xdiv out tap vref refs div_rst vdd_lv 0 tdiv

.option method=gear
.control
set num_threads=1
save out tap refs vref

* ratio of the divider alone at tt, extracted, against which the corners are judged
let k_tt = 0.074974

tran 0.1n 270n
meas tran tap_0 find v(tap) at=128n
meas tran refs_0 find v(refs) at=128n
meas tran vref_0 find v(vref) at=128n
meas tran out_1 find v(out) at=195n
meas tran tap_1 find v(tap) at=195n
meas tran out_2 find v(out) at=265n
meas tran tap_2 find v(tap) at=265n

* ratio from the two steps, injection after the reset opens
let divider_k = (tap_2 - tap_1)/(out_2 - out_1)
let k_err_pct = 100*(divider_k/k_tt - 1)
let tap_injection_mv = 1000*(tap_1 - divider_k*out_1)
let refs_injection_mv = 1000*(refs_0 - vref_0)
let injection_gap_mv = tap_injection_mv - refs_injection_mv
print divider_k k_err_pct tap_injection_mv refs_injection_mv injection_gap_mv
.endc
.end
