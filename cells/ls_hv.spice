* level shifter to VDD
.subckt ls_hv IN OUT OUTB VDD_LV VDD VSS

* complement the input
XPI INB IN VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter

* pull down
XMN1 X IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ overpowers MP1 from 1.62 V at fs, 0 C, 5.0 V
XMN2 Y INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as MN1, against the weaker MP2

* load cross-coupled
XMP1 X Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lifts X, and so drops OUT, within a nanosecond of IN
XMP2 Y X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weaker than MP1, so X rises first at power-up

* Power up with OUT low while VDD_LV is still absent. MP1 outpulls MP2 and
* XLK leaks Y down, so X wins the ramp, and MK then holds Y at VSS.
XLK Y VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ off, leakage only: tips Y low in a slow ramp; a third finger of MN1 and MN2
XMK Y X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds Y while MN2 turns off and dumps its channel charge, and is off while Y rises
XMKX X Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds X while MN1 turns off and dumps its channel charge
XCY VSS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load, so MN2's turn-off kicks Y less

* buffer the outputs
XPO OUT X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a few nov gates
XNO OUT X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low switching point meets X's slow rise early, evening the two delays
XPOB OUTB Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XNOB OUTB Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
.ends
