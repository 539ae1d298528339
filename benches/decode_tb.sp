phase request decoder delays
* supplies
Vddlv vdd_lv 0 {vdd_lv}
Vdd vdd 0 {vdd}

* drive each pin alone, sequencer lines low
.param te=0.2n h={vdd_lv}
Vi1 i1 0 pwl(0 0 10n 0 '10n+te' h 20n h '20n+te' 0)
Vi2 i2 0 pwl(0 0 30n 0 '30n+te' h 40n h '40n+te' 0)
Vi3 i3 0 pwl(0 0 50n 0 '50n+te' h 60n h '60n+te' 0)
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0

* decoder into its three shifters
Xdecode i1 i2 i3 s1 s2 s3 req_s req_d req_g vdd_lv 0 decode
Xls_s req_s out_s outb_s vdd_lv vdd 0 ls_hv
Xls_d req_d out_d outb_d vdd_lv vdd 0 ls_hv
Xls_g req_g out_g outb_g vdd_lv vdd 0 ls_hv

.control
set num_threads=1
save v(i1) v(i2) v(i3) v(req_s) v(req_d) v(req_g) v(vdd_lv)
tran 5p 70n
meas tran vdd_lv_v find v(vdd_lv) at=5n
let vh = vdd_lv_v/2

* time each pin to its request, both edges
meas tran a when v(i1)=$&vh rise=1
meas tran b when v(req_s)=$&vh rise=1
let d1r = (b - a)*1e9
meas tran a when v(i1)=$&vh fall=1
meas tran b when v(req_s)=$&vh fall=1
let d1f = (b - a)*1e9
meas tran a when v(i2)=$&vh rise=1
meas tran b when v(req_d)=$&vh rise=1
let d2r = (b - a)*1e9
meas tran a when v(i2)=$&vh fall=1
meas tran b when v(req_d)=$&vh fall=1
let d2f = (b - a)*1e9
meas tran a when v(i3)=$&vh rise=1
meas tran b when v(req_g)=$&vh rise=1
let d3r = (b - a)*1e9
meas tran a when v(i3)=$&vh fall=1
meas tran b when v(req_g)=$&vh fall=1
let d3f = (b - a)*1e9

* check the requests stay one-hot
meas tran s_in_d max v(req_s) from=28n to=62n
meas tran d_in_s max v(req_d) from=8n to=28n
meas tran g_in_d max v(req_g) from=8n to=48n
let cross_v = max(max(s_in_d, d_in_s), g_in_d)

let delays = vector(6)
let delays[0] = d1r
let delays[1] = d1f
let delays[2] = d2r
let delays[3] = d2f
let delays[4] = d3r
let delays[5] = d3f
let decode_delay_ns = vecmax(delays)
let decode_spread_ns = vecmax(delays) - vecmin(delays)
print d1r d1f d2r d2f d3r d3f cross_v
print decode_delay_ns decode_spread_ns
.endc
.end
