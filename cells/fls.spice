* floating latch
.subckt fls CT CB SETON SETOFF GPB GPBB VDD VSS

* latch on CT and CB
XMLP1 GPB GPBB CT CT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pulls MPb's gate up with CT through the lift and down with CT on the fall, within 0.3 V
XMLP2 GPBB GPB CT CT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so SETOFF wins
XMLN1 GPB GPBB CB CB sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ isolated p-well at CB
XMLN2 GPBB GPB CB CB sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds GPBB at CB in doubled

XRLK GPB CB VSS sky130_fd_pr__res_high_po_0p35 l=352 $ 0.4 Mohm holds GPB near CB while VDD ramps and MPb's gate follows NW, 12 uA in doubled; plain poly, as the xhigh model's voltage terms failed the operating point

* set and reset from VSS
XMC1 GPB VDD NS1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode takes GPB's swing to 2 VDD
XMS1 NS1 SETON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ outpulls XMLP1 about twice over, so the latch sets after a doubled phase with CT at VDD; SETON waits for CB at VSS
XMC2 GPBB VDD NS2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMS2 NS2 SETOFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ must overpower MLP2 within the SETOFF pulse

* clamps to CB
XMK1 CB CB GPB CB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ catches GPB below CB
XMK2 CB CB GPBB CB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ catches GPBB below CB

.ends
