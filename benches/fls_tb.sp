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

* latch, loaded by MPb, MWa and MGs gates
Xfls ct cb seton setoff gpb gpbb vdd 0 fls
Cgpb gpb 0 0.3p

.control
set num_threads=1
tran 0.02n 60n
meas tran vct find v(ct) at=50n
meas tran vgpb find v(gpb) at=50n
let gpb_off_v = abs(vct - vgpb)
print gpb_off_v
.endc
.end
