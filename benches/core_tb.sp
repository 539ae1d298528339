high-voltage core block bench
* supplies
Vdd vddp 0 {vdd}
Rdd vddp vdd 1
.param t0=100n tr=0.3n
* gate drives in the order nov makes them: supply 30 ns, doubled 30 ns, ground
* times: supply starts t0; doubled request at t0+30n; ground request at t0+60n
Vg3 g3 0 pwl(0 {vdd} 'tr' {vdd} 't0' {vdd} 't0+tr' 0  't0+63.5n' 0 't0+63.5n+tr' {vdd})
Vgpab gpab 0 pwl(0 {vdd} 't0+1.5n' {vdd} 't0+1.5n+tr' 0 't0+30n' 0 't0+30n+tr' {vdd})
Vseton seton 0 pwl(0 {vdd} 't0+30n' {vdd} 't0+30n+tr' 0 't0+62n' 0 't0+62n+tr' {vdd})
Vsetoff setoff 0 pwl(0 0 't0+31n' 0 't0+31n+tr' {vdd} 't0+32.5n' {vdd} 't0+32.5n+tr' 0)
Vg1 g1 0 pwl(0 {vdd} 't0+33.5n' {vdd} 't0+33.5n+1n' 0 't0+60.5n' 0 't0+60.5n+1n' {vdd})
Vg2b g2b 0 pwl(0 {vdd} 't0+35n' {vdd} 't0+35n+1n' 0 't0+60n' 0 't0+60n+tr' {vdd})
* core
Xboot out cb g1 g2b gpab gpb seton vdd 0 boot
Xfls out cb seton setoff gpb gpbb vdd 0 fls
Xstack out g3 vdd vdd 0 ostack
Cdiv out 0 0.1p
* bench CMUT
Ccmut out 0 2p
Rm out m1 2k
Lm m1 m2 0.92m
Cm m2 0 0.4p
.control
set num_threads=1
tran 0.02n 250n
meas tran v1 find v(out) at=129n
meas tran vpk max v(out) from=130n to=165n
meas tran vg0 find v(out) at=190n
meas tran cbmin min v(cb) from=150n to=200n
meas tran gpbt1 find v(gpb) at=129n
meas tran gpbt2 find v(gpb) at=159n
meas tran ott2 find v(out) at=159n
meas tran gpbbt2 find v(gpbb) at=159n
meas tran cbt2 find v(cb) at=159n
let ratio = vpk/4.5
print v1 vpk ratio vg0 cbmin gpbt1 gpbt2 ott2 gpbbt2 cbt2
meas tran nwmax max v(xboot.nw) from=100n to=250n
print nwmax
wrdata /tmp/core.dat v(out) v(cb) v(gpb) v(gpbb) v(xboot.nw) v(xboot.gw) v(xboot.mid)
.endc
.end
