output stack on-resistance
* supplies and gates, both devices fully on
Vdd vdd 0 {vdd}
Vg3 g3 0 {vdd}
Vg4 g4 0 {vdd}

* stack, with OUT held at 1 V
Vout out 0 1
Xstack out g3 g4 vdd 0 ostack

.control
set num_threads=1
op
let r_stack_ohm = 1 / (-i(vout))
print r_stack_ohm
.endc
.end
