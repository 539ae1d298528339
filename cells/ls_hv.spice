* level shifter to VDD
.subckt ls_hv IN OUT OUTB VDD_LV VDD VSS

* complement the input
XPI INB IN VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter

* pull down
XMN1 X IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beats MP1 twofold from 1.62 V at ss_cold, 5.0 V
XMN2 Y INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beats MP2 fourfold from 1.62 V at ss_cold, 5.0 V

* load cross-coupled
XMP1 X Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, long channel
XMP2 Y X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weaker than MP1, so X rises first at power-up

* Power up with OUT low while VDD_LV is still absent. MP1 outpulls MP2 and
* XLK leaks Y down, so X wins the ramp, and MK then holds Y at VSS.
XLK Y VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off, leakage only: tips Y low in a slow ramp
XMK Y X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds Y while MN2 turns off and dumps its channel charge, and is off while Y rises
XMKX X Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds X while MN1 turns off and dumps its channel charge
XCY VSS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load, so MN2's turn-off kicks Y less

* buffer the outputs
XPO OUT X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a few nov gates
XNO OUT X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives a few nov gates
XPOB OUTB Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XNOB OUTB Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
.ends
