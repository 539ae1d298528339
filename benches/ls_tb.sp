level shifter delays and power-up state
* VDD ramps first, then VDD_LV
Vdd vdd 0 pwl(0 0 1u {vdd})
Vddlv vdd_lv 0 pwl(0 0 1.2u 0 1.5u {vdd_lv})

* drive the input once both supplies are up
.param te=0.2n h={vdd_lv}
Vin in 0 pwl(0 0 2000n 0 '2000n+te' h 2030n h '2030n+te' 0)

* shifter, loaded by nov's request inputs
Xls in out outb vdd_lv vdd 0 ls_hv
Cout out 0 10f $ estimate: nov's request gates
Coutb outb 0 2f $ estimate: open output's wire

.control
set num_threads=1
save v(in) v(out) v(outb) v(vdd) v(vdd_lv)
tran 20p 2060n 0 0.1n
meas tran vdd_v find v(vdd) at=1900n
meas tran vdd_lv_v find v(vdd_lv) at=1900n
let vh_lv = vdd_lv_v/2
let vh = vdd_v/2

* check OUT stays low through the supply ramps
meas tran out_ramp_v max v(out) from=0 to=1990n
let out_ramp_ratio = out_ramp_v / vdd_v

* time both edges
meas tran a when v(in)=$&vh_lv rise=1 td=1990n
meas tran b when v(out)=$&vh rise=1 td=1990n
let rise_ns = (b - a)*1e9
meas tran a when v(in)=$&vh_lv fall=1 td=1990n
meas tran b when v(out)=$&vh fall=1 td=1990n
let fall_ns = (b - a)*1e9
let ls_delay_ns = max(rise_ns, fall_ns)
let ls_skew_ns = abs(rise_ns - fall_ns)
print rise_ns fall_ns out_ramp_ratio
print ls_delay_ns ls_skew_ns
.endc
.end
