release after a burst
* supplies: VDD ramps first, then VDD_LV
Vdd vdd_src 0 pwl(0 0 1u {vdd})
Rdd vdd_src vdd 1
Vddlv vddlv_src 0 pwl(0 0 1.2u 0 1.5u {vdd_lv})
Rddlv vddlv_src vdd_lv 1

* hold and release cases
* The hold is rounded up well past the least that keeps OUT above -0.3 V
* (1.54 us at ff_hot), because the release phase varies with the element.
* The last ground phase of case k is the hold plus k steps, which walks the
* release across one 120 ns period of the arm's ringing. Cases start 4 us
* apart, 4.3 ring-down times, so less than 1.5 % of one case's ringing is
* left at the next release.
.param hold_burst=2.0u step=10n
.param t0=2u period=4u
.param te=0.5n h={vdd_lv}
.csparam tstop='t0+12*period'

* phase pins: 12 bursts of 4 cycles (30/30/60 ns, no off gap)
Vi1 i1_src 0 pwl(0 0
+ 't0' 0 't0+te' h 't0+30n' h 't0+30n+te' 0 't0+120n' 0 't0+120n+te' h 't0+150n' h 't0+150n+te' 0 't0+240n' 0 't0+240n+te' h 't0+270n' h 't0+270n+te' 0 't0+360n' 0 't0+360n+te' h 't0+390n' h 't0+390n+te' 0
+ 't0+1*period' 0 't0+1*period+te' h 't0+1*period+30n' h 't0+1*period+30n+te' 0 't0+1*period+120n' 0 't0+1*period+120n+te' h 't0+1*period+150n' h 't0+1*period+150n+te' 0 't0+1*period+240n' 0 't0+1*period+240n+te' h 't0+1*period+270n' h 't0+1*period+270n+te' 0 't0+1*period+360n' 0 't0+1*period+360n+te' h 't0+1*period+390n' h 't0+1*period+390n+te' 0
+ 't0+2*period' 0 't0+2*period+te' h 't0+2*period+30n' h 't0+2*period+30n+te' 0 't0+2*period+120n' 0 't0+2*period+120n+te' h 't0+2*period+150n' h 't0+2*period+150n+te' 0 't0+2*period+240n' 0 't0+2*period+240n+te' h 't0+2*period+270n' h 't0+2*period+270n+te' 0 't0+2*period+360n' 0 't0+2*period+360n+te' h 't0+2*period+390n' h 't0+2*period+390n+te' 0
+ 't0+3*period' 0 't0+3*period+te' h 't0+3*period+30n' h 't0+3*period+30n+te' 0 't0+3*period+120n' 0 't0+3*period+120n+te' h 't0+3*period+150n' h 't0+3*period+150n+te' 0 't0+3*period+240n' 0 't0+3*period+240n+te' h 't0+3*period+270n' h 't0+3*period+270n+te' 0 't0+3*period+360n' 0 't0+3*period+360n+te' h 't0+3*period+390n' h 't0+3*period+390n+te' 0
+ 't0+4*period' 0 't0+4*period+te' h 't0+4*period+30n' h 't0+4*period+30n+te' 0 't0+4*period+120n' 0 't0+4*period+120n+te' h 't0+4*period+150n' h 't0+4*period+150n+te' 0 't0+4*period+240n' 0 't0+4*period+240n+te' h 't0+4*period+270n' h 't0+4*period+270n+te' 0 't0+4*period+360n' 0 't0+4*period+360n+te' h 't0+4*period+390n' h 't0+4*period+390n+te' 0
+ 't0+5*period' 0 't0+5*period+te' h 't0+5*period+30n' h 't0+5*period+30n+te' 0 't0+5*period+120n' 0 't0+5*period+120n+te' h 't0+5*period+150n' h 't0+5*period+150n+te' 0 't0+5*period+240n' 0 't0+5*period+240n+te' h 't0+5*period+270n' h 't0+5*period+270n+te' 0 't0+5*period+360n' 0 't0+5*period+360n+te' h 't0+5*period+390n' h 't0+5*period+390n+te' 0
+ 't0+6*period' 0 't0+6*period+te' h 't0+6*period+30n' h 't0+6*period+30n+te' 0 't0+6*period+120n' 0 't0+6*period+120n+te' h 't0+6*period+150n' h 't0+6*period+150n+te' 0 't0+6*period+240n' 0 't0+6*period+240n+te' h 't0+6*period+270n' h 't0+6*period+270n+te' 0 't0+6*period+360n' 0 't0+6*period+360n+te' h 't0+6*period+390n' h 't0+6*period+390n+te' 0
+ 't0+7*period' 0 't0+7*period+te' h 't0+7*period+30n' h 't0+7*period+30n+te' 0 't0+7*period+120n' 0 't0+7*period+120n+te' h 't0+7*period+150n' h 't0+7*period+150n+te' 0 't0+7*period+240n' 0 't0+7*period+240n+te' h 't0+7*period+270n' h 't0+7*period+270n+te' 0 't0+7*period+360n' 0 't0+7*period+360n+te' h 't0+7*period+390n' h 't0+7*period+390n+te' 0
+ 't0+8*period' 0 't0+8*period+te' h 't0+8*period+30n' h 't0+8*period+30n+te' 0 't0+8*period+120n' 0 't0+8*period+120n+te' h 't0+8*period+150n' h 't0+8*period+150n+te' 0 't0+8*period+240n' 0 't0+8*period+240n+te' h 't0+8*period+270n' h 't0+8*period+270n+te' 0 't0+8*period+360n' 0 't0+8*period+360n+te' h 't0+8*period+390n' h 't0+8*period+390n+te' 0
+ 't0+9*period' 0 't0+9*period+te' h 't0+9*period+30n' h 't0+9*period+30n+te' 0 't0+9*period+120n' 0 't0+9*period+120n+te' h 't0+9*period+150n' h 't0+9*period+150n+te' 0 't0+9*period+240n' 0 't0+9*period+240n+te' h 't0+9*period+270n' h 't0+9*period+270n+te' 0 't0+9*period+360n' 0 't0+9*period+360n+te' h 't0+9*period+390n' h 't0+9*period+390n+te' 0
+ 't0+10*period' 0 't0+10*period+te' h 't0+10*period+30n' h 't0+10*period+30n+te' 0 't0+10*period+120n' 0 't0+10*period+120n+te' h 't0+10*period+150n' h 't0+10*period+150n+te' 0 't0+10*period+240n' 0 't0+10*period+240n+te' h 't0+10*period+270n' h 't0+10*period+270n+te' 0 't0+10*period+360n' 0 't0+10*period+360n+te' h 't0+10*period+390n' h 't0+10*period+390n+te' 0
+ 't0+11*period' 0 't0+11*period+te' h 't0+11*period+30n' h 't0+11*period+30n+te' 0 't0+11*period+120n' 0 't0+11*period+120n+te' h 't0+11*period+150n' h 't0+11*period+150n+te' 0 't0+11*period+240n' 0 't0+11*period+240n+te' h 't0+11*period+270n' h 't0+11*period+270n+te' 0 't0+11*period+360n' 0 't0+11*period+360n+te' h 't0+11*period+390n' h 't0+11*period+390n+te' 0
+ )
Vi2 i2_src 0 pwl(0 0
+ 't0+30n' 0 't0+30n+te' h 't0+60n' h 't0+60n+te' 0 't0+150n' 0 't0+150n+te' h 't0+180n' h 't0+180n+te' 0 't0+270n' 0 't0+270n+te' h 't0+300n' h 't0+300n+te' 0 't0+390n' 0 't0+390n+te' h 't0+420n' h 't0+420n+te' 0
+ 't0+1*period+30n' 0 't0+1*period+30n+te' h 't0+1*period+60n' h 't0+1*period+60n+te' 0 't0+1*period+150n' 0 't0+1*period+150n+te' h 't0+1*period+180n' h 't0+1*period+180n+te' 0 't0+1*period+270n' 0 't0+1*period+270n+te' h 't0+1*period+300n' h 't0+1*period+300n+te' 0 't0+1*period+390n' 0 't0+1*period+390n+te' h 't0+1*period+420n' h 't0+1*period+420n+te' 0
+ 't0+2*period+30n' 0 't0+2*period+30n+te' h 't0+2*period+60n' h 't0+2*period+60n+te' 0 't0+2*period+150n' 0 't0+2*period+150n+te' h 't0+2*period+180n' h 't0+2*period+180n+te' 0 't0+2*period+270n' 0 't0+2*period+270n+te' h 't0+2*period+300n' h 't0+2*period+300n+te' 0 't0+2*period+390n' 0 't0+2*period+390n+te' h 't0+2*period+420n' h 't0+2*period+420n+te' 0
+ 't0+3*period+30n' 0 't0+3*period+30n+te' h 't0+3*period+60n' h 't0+3*period+60n+te' 0 't0+3*period+150n' 0 't0+3*period+150n+te' h 't0+3*period+180n' h 't0+3*period+180n+te' 0 't0+3*period+270n' 0 't0+3*period+270n+te' h 't0+3*period+300n' h 't0+3*period+300n+te' 0 't0+3*period+390n' 0 't0+3*period+390n+te' h 't0+3*period+420n' h 't0+3*period+420n+te' 0
+ 't0+4*period+30n' 0 't0+4*period+30n+te' h 't0+4*period+60n' h 't0+4*period+60n+te' 0 't0+4*period+150n' 0 't0+4*period+150n+te' h 't0+4*period+180n' h 't0+4*period+180n+te' 0 't0+4*period+270n' 0 't0+4*period+270n+te' h 't0+4*period+300n' h 't0+4*period+300n+te' 0 't0+4*period+390n' 0 't0+4*period+390n+te' h 't0+4*period+420n' h 't0+4*period+420n+te' 0
+ 't0+5*period+30n' 0 't0+5*period+30n+te' h 't0+5*period+60n' h 't0+5*period+60n+te' 0 't0+5*period+150n' 0 't0+5*period+150n+te' h 't0+5*period+180n' h 't0+5*period+180n+te' 0 't0+5*period+270n' 0 't0+5*period+270n+te' h 't0+5*period+300n' h 't0+5*period+300n+te' 0 't0+5*period+390n' 0 't0+5*period+390n+te' h 't0+5*period+420n' h 't0+5*period+420n+te' 0
+ 't0+6*period+30n' 0 't0+6*period+30n+te' h 't0+6*period+60n' h 't0+6*period+60n+te' 0 't0+6*period+150n' 0 't0+6*period+150n+te' h 't0+6*period+180n' h 't0+6*period+180n+te' 0 't0+6*period+270n' 0 't0+6*period+270n+te' h 't0+6*period+300n' h 't0+6*period+300n+te' 0 't0+6*period+390n' 0 't0+6*period+390n+te' h 't0+6*period+420n' h 't0+6*period+420n+te' 0
+ 't0+7*period+30n' 0 't0+7*period+30n+te' h 't0+7*period+60n' h 't0+7*period+60n+te' 0 't0+7*period+150n' 0 't0+7*period+150n+te' h 't0+7*period+180n' h 't0+7*period+180n+te' 0 't0+7*period+270n' 0 't0+7*period+270n+te' h 't0+7*period+300n' h 't0+7*period+300n+te' 0 't0+7*period+390n' 0 't0+7*period+390n+te' h 't0+7*period+420n' h 't0+7*period+420n+te' 0
+ 't0+8*period+30n' 0 't0+8*period+30n+te' h 't0+8*period+60n' h 't0+8*period+60n+te' 0 't0+8*period+150n' 0 't0+8*period+150n+te' h 't0+8*period+180n' h 't0+8*period+180n+te' 0 't0+8*period+270n' 0 't0+8*period+270n+te' h 't0+8*period+300n' h 't0+8*period+300n+te' 0 't0+8*period+390n' 0 't0+8*period+390n+te' h 't0+8*period+420n' h 't0+8*period+420n+te' 0
+ 't0+9*period+30n' 0 't0+9*period+30n+te' h 't0+9*period+60n' h 't0+9*period+60n+te' 0 't0+9*period+150n' 0 't0+9*period+150n+te' h 't0+9*period+180n' h 't0+9*period+180n+te' 0 't0+9*period+270n' 0 't0+9*period+270n+te' h 't0+9*period+300n' h 't0+9*period+300n+te' 0 't0+9*period+390n' 0 't0+9*period+390n+te' h 't0+9*period+420n' h 't0+9*period+420n+te' 0
+ 't0+10*period+30n' 0 't0+10*period+30n+te' h 't0+10*period+60n' h 't0+10*period+60n+te' 0 't0+10*period+150n' 0 't0+10*period+150n+te' h 't0+10*period+180n' h 't0+10*period+180n+te' 0 't0+10*period+270n' 0 't0+10*period+270n+te' h 't0+10*period+300n' h 't0+10*period+300n+te' 0 't0+10*period+390n' 0 't0+10*period+390n+te' h 't0+10*period+420n' h 't0+10*period+420n+te' 0
+ 't0+11*period+30n' 0 't0+11*period+30n+te' h 't0+11*period+60n' h 't0+11*period+60n+te' 0 't0+11*period+150n' 0 't0+11*period+150n+te' h 't0+11*period+180n' h 't0+11*period+180n+te' 0 't0+11*period+270n' 0 't0+11*period+270n+te' h 't0+11*period+300n' h 't0+11*period+300n+te' 0 't0+11*period+390n' 0 't0+11*period+390n+te' h 't0+11*period+420n' h 't0+11*period+420n+te' 0
+ )
Vi3 i3_src 0 pwl(0 0
+ 't0+60n' 0 't0+60n+te' h 't0+120n' h 't0+120n+te' 0 't0+180n' 0 't0+180n+te' h 't0+240n' h 't0+240n+te' 0 't0+300n' 0 't0+300n+te' h 't0+360n' h 't0+360n+te' 0 't0+420n' 0 't0+420n+te' h 't0+420n+hold_burst' h 't0+420n+hold_burst+te' 0
+ 't0+1*period+60n' 0 't0+1*period+60n+te' h 't0+1*period+120n' h 't0+1*period+120n+te' 0 't0+1*period+180n' 0 't0+1*period+180n+te' h 't0+1*period+240n' h 't0+1*period+240n+te' 0 't0+1*period+300n' 0 't0+1*period+300n+te' h 't0+1*period+360n' h 't0+1*period+360n+te' 0 't0+1*period+420n' 0 't0+1*period+420n+te' h 't0+1*period+420n+hold_burst+1*step' h 't0+1*period+420n+hold_burst+1*step+te' 0
+ 't0+2*period+60n' 0 't0+2*period+60n+te' h 't0+2*period+120n' h 't0+2*period+120n+te' 0 't0+2*period+180n' 0 't0+2*period+180n+te' h 't0+2*period+240n' h 't0+2*period+240n+te' 0 't0+2*period+300n' 0 't0+2*period+300n+te' h 't0+2*period+360n' h 't0+2*period+360n+te' 0 't0+2*period+420n' 0 't0+2*period+420n+te' h 't0+2*period+420n+hold_burst+2*step' h 't0+2*period+420n+hold_burst+2*step+te' 0
+ 't0+3*period+60n' 0 't0+3*period+60n+te' h 't0+3*period+120n' h 't0+3*period+120n+te' 0 't0+3*period+180n' 0 't0+3*period+180n+te' h 't0+3*period+240n' h 't0+3*period+240n+te' 0 't0+3*period+300n' 0 't0+3*period+300n+te' h 't0+3*period+360n' h 't0+3*period+360n+te' 0 't0+3*period+420n' 0 't0+3*period+420n+te' h 't0+3*period+420n+hold_burst+3*step' h 't0+3*period+420n+hold_burst+3*step+te' 0
+ 't0+4*period+60n' 0 't0+4*period+60n+te' h 't0+4*period+120n' h 't0+4*period+120n+te' 0 't0+4*period+180n' 0 't0+4*period+180n+te' h 't0+4*period+240n' h 't0+4*period+240n+te' 0 't0+4*period+300n' 0 't0+4*period+300n+te' h 't0+4*period+360n' h 't0+4*period+360n+te' 0 't0+4*period+420n' 0 't0+4*period+420n+te' h 't0+4*period+420n+hold_burst+4*step' h 't0+4*period+420n+hold_burst+4*step+te' 0
+ 't0+5*period+60n' 0 't0+5*period+60n+te' h 't0+5*period+120n' h 't0+5*period+120n+te' 0 't0+5*period+180n' 0 't0+5*period+180n+te' h 't0+5*period+240n' h 't0+5*period+240n+te' 0 't0+5*period+300n' 0 't0+5*period+300n+te' h 't0+5*period+360n' h 't0+5*period+360n+te' 0 't0+5*period+420n' 0 't0+5*period+420n+te' h 't0+5*period+420n+hold_burst+5*step' h 't0+5*period+420n+hold_burst+5*step+te' 0
+ 't0+6*period+60n' 0 't0+6*period+60n+te' h 't0+6*period+120n' h 't0+6*period+120n+te' 0 't0+6*period+180n' 0 't0+6*period+180n+te' h 't0+6*period+240n' h 't0+6*period+240n+te' 0 't0+6*period+300n' 0 't0+6*period+300n+te' h 't0+6*period+360n' h 't0+6*period+360n+te' 0 't0+6*period+420n' 0 't0+6*period+420n+te' h 't0+6*period+420n+hold_burst+6*step' h 't0+6*period+420n+hold_burst+6*step+te' 0
+ 't0+7*period+60n' 0 't0+7*period+60n+te' h 't0+7*period+120n' h 't0+7*period+120n+te' 0 't0+7*period+180n' 0 't0+7*period+180n+te' h 't0+7*period+240n' h 't0+7*period+240n+te' 0 't0+7*period+300n' 0 't0+7*period+300n+te' h 't0+7*period+360n' h 't0+7*period+360n+te' 0 't0+7*period+420n' 0 't0+7*period+420n+te' h 't0+7*period+420n+hold_burst+7*step' h 't0+7*period+420n+hold_burst+7*step+te' 0
+ 't0+8*period+60n' 0 't0+8*period+60n+te' h 't0+8*period+120n' h 't0+8*period+120n+te' 0 't0+8*period+180n' 0 't0+8*period+180n+te' h 't0+8*period+240n' h 't0+8*period+240n+te' 0 't0+8*period+300n' 0 't0+8*period+300n+te' h 't0+8*period+360n' h 't0+8*period+360n+te' 0 't0+8*period+420n' 0 't0+8*period+420n+te' h 't0+8*period+420n+hold_burst+8*step' h 't0+8*period+420n+hold_burst+8*step+te' 0
+ 't0+9*period+60n' 0 't0+9*period+60n+te' h 't0+9*period+120n' h 't0+9*period+120n+te' 0 't0+9*period+180n' 0 't0+9*period+180n+te' h 't0+9*period+240n' h 't0+9*period+240n+te' 0 't0+9*period+300n' 0 't0+9*period+300n+te' h 't0+9*period+360n' h 't0+9*period+360n+te' 0 't0+9*period+420n' 0 't0+9*period+420n+te' h 't0+9*period+420n+hold_burst+9*step' h 't0+9*period+420n+hold_burst+9*step+te' 0
+ 't0+10*period+60n' 0 't0+10*period+60n+te' h 't0+10*period+120n' h 't0+10*period+120n+te' 0 't0+10*period+180n' 0 't0+10*period+180n+te' h 't0+10*period+240n' h 't0+10*period+240n+te' 0 't0+10*period+300n' 0 't0+10*period+300n+te' h 't0+10*period+360n' h 't0+10*period+360n+te' 0 't0+10*period+420n' 0 't0+10*period+420n+te' h 't0+10*period+420n+hold_burst+10*step' h 't0+10*period+420n+hold_burst+10*step+te' 0
+ 't0+11*period+60n' 0 't0+11*period+60n+te' h 't0+11*period+120n' h 't0+11*period+120n+te' 0 't0+11*period+180n' 0 't0+11*period+180n+te' h 't0+11*period+240n' h 't0+11*period+240n+te' 0 't0+11*period+300n' 0 't0+11*period+300n+te' h 't0+11*period+360n' h 't0+11*period+360n+te' 0 't0+11*period+420n' 0 't0+11*period+420n+te' h 't0+11*period+420n+hold_burst+11*step' h 't0+11*period+420n+hold_burst+11*step+te' 0
+ )
.include $ROOT/benches/release_body.inc
