* output stack
.subckt ostack OUT G3 G4 VDD VSS
XM4 OUT G4 MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ gate at VDD, shares the doubled swing with M3
XM3 MID G3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ 50 ohm each, stack about 110 ohm at ss_hot
XMK MID MID G4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp: MID a threshold above G4 at most, off at VDD
.ends
