release after one pulse
* supplies: VDD ramps first, then VDD_LV
Vdd vdd_src 0 pwl(0 0 1u {vdd})
Rdd vdd_src vdd 1
Vddlv vddlv_src 0 pwl(0 0 1.2u 0 1.5u {vdd_lv})
Rddlv vddlv_src vdd_lv 1

* hold and release cases
* The hold is rounded up well past the least that keeps OUT above -0.3 V
* (0.46 us at ff_hot), because the release phase varies with the element.
* The last ground phase of case k is the hold plus k steps, which walks the
* release across one 120 ns period of the arm's ringing. Cases start 4 us
* apart, 4.3 ring-down times, so less than 1.5 % of one case's ringing is
* left at the next release.
.param hold_pulse=0.7u step=10n
.param t0=2u period=4u
.param te=0.5n h={vdd_lv}
.csparam tstop='t0+12*period'

* phase pins: 12 reference pulses (30 ns supply, 30 ns doubled, then ground)
Vi1 i1_src 0 pwl(0 0
+ 't0' 0 't0+te' h 't0+30n' h 't0+30n+te' 0
+ 't0+1*period' 0 't0+1*period+te' h 't0+1*period+30n' h 't0+1*period+30n+te' 0
+ 't0+2*period' 0 't0+2*period+te' h 't0+2*period+30n' h 't0+2*period+30n+te' 0
+ 't0+3*period' 0 't0+3*period+te' h 't0+3*period+30n' h 't0+3*period+30n+te' 0
+ 't0+4*period' 0 't0+4*period+te' h 't0+4*period+30n' h 't0+4*period+30n+te' 0
+ 't0+5*period' 0 't0+5*period+te' h 't0+5*period+30n' h 't0+5*period+30n+te' 0
+ 't0+6*period' 0 't0+6*period+te' h 't0+6*period+30n' h 't0+6*period+30n+te' 0
+ 't0+7*period' 0 't0+7*period+te' h 't0+7*period+30n' h 't0+7*period+30n+te' 0
+ 't0+8*period' 0 't0+8*period+te' h 't0+8*period+30n' h 't0+8*period+30n+te' 0
+ 't0+9*period' 0 't0+9*period+te' h 't0+9*period+30n' h 't0+9*period+30n+te' 0
+ 't0+10*period' 0 't0+10*period+te' h 't0+10*period+30n' h 't0+10*period+30n+te' 0
+ 't0+11*period' 0 't0+11*period+te' h 't0+11*period+30n' h 't0+11*period+30n+te' 0
+ )
Vi2 i2_src 0 pwl(0 0
+ 't0+30n' 0 't0+30n+te' h 't0+60n' h 't0+60n+te' 0
+ 't0+1*period+30n' 0 't0+1*period+30n+te' h 't0+1*period+60n' h 't0+1*period+60n+te' 0
+ 't0+2*period+30n' 0 't0+2*period+30n+te' h 't0+2*period+60n' h 't0+2*period+60n+te' 0
+ 't0+3*period+30n' 0 't0+3*period+30n+te' h 't0+3*period+60n' h 't0+3*period+60n+te' 0
+ 't0+4*period+30n' 0 't0+4*period+30n+te' h 't0+4*period+60n' h 't0+4*period+60n+te' 0
+ 't0+5*period+30n' 0 't0+5*period+30n+te' h 't0+5*period+60n' h 't0+5*period+60n+te' 0
+ 't0+6*period+30n' 0 't0+6*period+30n+te' h 't0+6*period+60n' h 't0+6*period+60n+te' 0
+ 't0+7*period+30n' 0 't0+7*period+30n+te' h 't0+7*period+60n' h 't0+7*period+60n+te' 0
+ 't0+8*period+30n' 0 't0+8*period+30n+te' h 't0+8*period+60n' h 't0+8*period+60n+te' 0
+ 't0+9*period+30n' 0 't0+9*period+30n+te' h 't0+9*period+60n' h 't0+9*period+60n+te' 0
+ 't0+10*period+30n' 0 't0+10*period+30n+te' h 't0+10*period+60n' h 't0+10*period+60n+te' 0
+ 't0+11*period+30n' 0 't0+11*period+30n+te' h 't0+11*period+60n' h 't0+11*period+60n+te' 0
+ )
Vi3 i3_src 0 pwl(0 0
+ 't0+60n' 0 't0+60n+te' h 't0+60n+hold_pulse' h 't0+60n+hold_pulse+te' 0
+ 't0+1*period+60n' 0 't0+1*period+60n+te' h 't0+1*period+60n+hold_pulse+1*step' h 't0+1*period+60n+hold_pulse+1*step+te' 0
+ 't0+2*period+60n' 0 't0+2*period+60n+te' h 't0+2*period+60n+hold_pulse+2*step' h 't0+2*period+60n+hold_pulse+2*step+te' 0
+ 't0+3*period+60n' 0 't0+3*period+60n+te' h 't0+3*period+60n+hold_pulse+3*step' h 't0+3*period+60n+hold_pulse+3*step+te' 0
+ 't0+4*period+60n' 0 't0+4*period+60n+te' h 't0+4*period+60n+hold_pulse+4*step' h 't0+4*period+60n+hold_pulse+4*step+te' 0
+ 't0+5*period+60n' 0 't0+5*period+60n+te' h 't0+5*period+60n+hold_pulse+5*step' h 't0+5*period+60n+hold_pulse+5*step+te' 0
+ 't0+6*period+60n' 0 't0+6*period+60n+te' h 't0+6*period+60n+hold_pulse+6*step' h 't0+6*period+60n+hold_pulse+6*step+te' 0
+ 't0+7*period+60n' 0 't0+7*period+60n+te' h 't0+7*period+60n+hold_pulse+7*step' h 't0+7*period+60n+hold_pulse+7*step+te' 0
+ 't0+8*period+60n' 0 't0+8*period+60n+te' h 't0+8*period+60n+hold_pulse+8*step' h 't0+8*period+60n+hold_pulse+8*step+te' 0
+ 't0+9*period+60n' 0 't0+9*period+60n+te' h 't0+9*period+60n+hold_pulse+9*step' h 't0+9*period+60n+hold_pulse+9*step+te' 0
+ 't0+10*period+60n' 0 't0+10*period+60n+te' h 't0+10*period+60n+hold_pulse+10*step' h 't0+10*period+60n+hold_pulse+10*step+te' 0
+ 't0+11*period+60n' 0 't0+11*period+60n+te' h 't0+11*period+60n+hold_pulse+11*step' h 't0+11*period+60n+hold_pulse+11*step+te' 0
+ )
.include $ROOT/benches/release_body.inc
