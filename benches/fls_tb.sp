floating latch hold in the doubled phase
* supply and set and reset, in the order nov makes them
Vdd vdd 0 {vdd}
.param t0=20n tr=0.3n
Vseton seton 0 pwl(0 {vdd} 't0' {vdd} 't0+tr' 0)
Vsetoff setoff 0 pwl(0 0 't0+1n' 0 't0+1n+tr' {vdd} 't0+2.5n' {vdd} 't0+2.5n+tr' 0)

* CT and CB as boot moves them: CT at VDD, then both lifted by VDD
Vct ctsrc 0 pwl(0 {vdd} 't0+5n' {vdd} 't0+8n' '2*vdd')
Rct ctsrc ct 10
Vcb cbsrc 0 pwl(0 0 't0+5n' 0 't0+8n' {vdd})
Rcb cbsrc cb 10

* latch, loaded by the gates of MPb, MWa and MGS
Xfls ct cb seton setoff gpb gpbb vdd 0 fls
Cgpb gpb ct 0.3p

.control
set num_threads=1
tran 0.02n 60n
meas tran vct find v(ct) at=50n
meas tran vgpb find v(gpb) at=50n
let gpb_off_v = abs(vct - vgpb)
meas tran qct integ i(vct) from=19n to=50n
let latch_charge_pc = -qct * 1e12
print gpb_off_v latch_charge_pc
.endc
.end
