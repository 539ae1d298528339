* bootstrap stage
.subckt boot CT CB G1 G2B GPAB GPB SETON VDD VSS

* flying capacitor
XCF1 CT CB sky130_fd_pr__cap_mim_m3_1 w=30 l=26.5 $ 1.59 pF unit; 12 with their edge fringe (73 fF each, extracted) make Cf 20 pF
XCF2 CT CB sky130_fd_pr__cap_mim_m3_1 w=30 l=26.5 $ 1.59 pF unit; 12 with their edge fringe (73 fF each, extracted) make Cf 20 pF
XCF3 CT CB sky130_fd_pr__cap_mim_m3_1 w=30 l=26.5 $ 1.59 pF unit; 12 with their edge fringe (73 fF each, extracted) make Cf 20 pF
XCF4 CT CB sky130_fd_pr__cap_mim_m3_1 w=30 l=26.5 $ 1.59 pF unit; 12 with their edge fringe (73 fF each, extracted) make Cf 20 pF
XCF5 CT CB sky130_fd_pr__cap_mim_m3_1 w=30 l=26.5 $ 1.59 pF unit; 12 with their edge fringe (73 fF each, extracted) make Cf 20 pF
XCF6 CT CB sky130_fd_pr__cap_mim_m3_1 w=30 l=26.5 $ 1.59 pF unit; 12 with their edge fringe (73 fF each, extracted) make Cf 20 pF
XCF7 CT CB sky130_fd_pr__cap_mim_m3_1 w=30 l=26.5 $ 1.59 pF unit; 12 with their edge fringe (73 fF each, extracted) make Cf 20 pF
XCF8 CT CB sky130_fd_pr__cap_mim_m3_1 w=30 l=26.5 $ 1.59 pF unit; 12 with their edge fringe (73 fF each, extracted) make Cf 20 pF
XCF9 CT CB sky130_fd_pr__cap_mim_m3_1 w=30 l=26.5 $ 1.59 pF unit; 12 with their edge fringe (73 fF each, extracted) make Cf 20 pF
XCF10 CT CB sky130_fd_pr__cap_mim_m3_1 w=30 l=26.5 $ 1.59 pF unit; 12 with their edge fringe (73 fF each, extracted) make Cf 20 pF
XCF11 CT CB sky130_fd_pr__cap_mim_m3_1 w=30 l=26.5 $ 1.59 pF unit; 12 with their edge fringe (73 fF each, extracted) make Cf 20 pF
XCF12 CT CB sky130_fd_pr__cap_mim_m3_1 w=30 l=26.5 $ 1.59 pF unit; 12 with their edge fringe (73 fF each, extracted) make Cf 20 pF

* bottom plate switches
XM1 CB G1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5 $ 12 ohm at ss_hot keeps the fall's return drop on CB small
XM2 CB G2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 170 ohm lifts CB in about 2 ns

* charging chain in the switched well
XMPA MID GPAB VDD NW sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 70 ohm each, chain under 160 ohm at ss_hot
XMPB CT GPB MID NW sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ gate held at CB in supply, at CT in doubled

* well switch
XMWA NW GPB VDD NW sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ties NW to VDD whenever MPb is on
XMWB NW GW CT NW sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=5.8 as=7.25 pd=41.16 ps=51.45 $ NW follows OUT closely through the lift and the drop back to VDD
XMPK MID GW VDD NW sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds MID at VDD once MPb is off, against MPb's turn-off kick, until CB lifts
XRNW VDD NW VSS sky130_fd_pr__res_xhigh_po_0p35 l=88 $ 0.5 Mohm charges NW with VDD's ramp before MWa conducts, 10 uA in doubled

* MWb gate: VDD while SETON is high, CB through the doubled phase
XMGI SETONB SETON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMGIP SETONB SETON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
XMGU GW SETONB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns MWb off fast as SETON rises, before M3 pulls OUT and NW down together
XMGN GW SETONB GX VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes CB near VSS at the start of doubled
XMGS GX GPB CB CB sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only once the latch holds GPB at CT, so an empty Cf keeps NW at VDD; p-well at CB
XMGK GX SETON CB CB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds GX at CB while SETON is high, so it cannot float below CB after the fall; p-well at CB
XMGP GW G2B GX VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follows CB up through XMGS while M2 is on, so only once the latch has flipped, and opens before CB falls
.ends
