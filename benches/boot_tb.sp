flying capacitor charge in the supply phase
* supply behind 1 ohm, gates as nov drives them in supply
Vdd vddp 0 {vdd}
Rdd vddp vdd 1
.param t0=20n tr=0.3n
Vgpab gpab 0 pwl(0 {vdd} 't0' {vdd} 't0+tr' 0)
Vg1 g1 0 {vdd}
Vg2b g2b 0 {vdd}
Vseton seton 0 {vdd}
Vsetoff setoff 0 0
Vg3 g3 0 0
Vg4 g4 0 {vdd}

* core, OUT and Cf empty after a ground phase
Xboot out cb g1 g2b gpab gpb seton vdd 0 boot
Xfls out cb seton setoff gpb gpbb vdd 0 fls
Xstack out g3 g4 vdd 0 ostack
.ic v(out)=0 v(cb)=0 v(gpb)=0

* divider and bench CMUT
Cdiv out 0 0.1p
Ccmut out 0 2p
Rm out m1 2k
Lm m1 m2 0.92m
Cm m2 0 0.4p

.control
set num_threads=1
tran 0.02n 60n
meas tran vct find v(out) at=50n
meas tran vcb find v(cb) at=50n
meas tran vsup find v(vdd) at=50n
let charge_ratio = (vct - vcb) / vsup
print charge_ratio
.endc
.end
