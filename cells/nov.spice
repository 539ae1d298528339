* break-before-make and gate drivers

* buffer a sensed gate
* A long-channel delay stage holds its node weakly, so it drives only this
* buffer; the stacked gates after it couple into their inputs and need a firm drive.
.subckt nov_buffer IN OUT VDD VSS
XP1 MID IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XN1 MID IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XP2 OUT MID VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds against stack coupling
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds against stack coupling
.ends

* delay both edges
* A long MOS channel as the resistor moves its channel charge to the slow
* node at once (a volt above VDD in simulation), so the resistor is poly.
.subckt nov_delay IN OUT VDD VSS length=100
XP1 DRIVE IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XN1 DRIVE IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XR DRIVE SLOW VSS sky130_fd_pr__res_high_po_0p35 l={length} $ about 1.1 kohm per um, sets the delay with XC
XC VDD SLOW VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 35 fF to VDD, so SLOW rises with VDD and the delayed requests power up low
XP2 OUT SLOW VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.84 ps=3.84 $ twice minimum, holds OUT against the edges of the gates it drives
XN2 OUT SLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, holds OUT against the edges of the gates it drives
.ends

.subckt nov REQ_S REQ_D REQ_G OUT G1 G2B GPAB SETON SETOFF G3 G4 VDD VSS

* sense OUT, which equals Cf's voltage while M1 holds CB
* The pass device's gate is at VDD, so SENSE never passes VDD while OUT
* reaches 2 VDD. The keeper restores SENSE to VDD once it reads high, so the
* reader draws no current.
XSN OUT VDD SENSE VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes OUT up to VDD less a threshold
XSK SENSE OUT_LOW VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, XSN overpowers it
XSRP OUT_LOW SENSE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips near VDD/2
XSRN OUT_LOW SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ trips near VDD/2
XSOP OUT_OK OUT_LOW VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.84 ps=3.84 $ holds OUT_OK against DOUBLED_B's edges
XSON OUT_OK OUT_LOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds OUT_OK against DOUBLED_B's edges

* admit the doubled request only with Cf charged, and hold its end
* The end of doubled is held back to match the lift's own delay, so the
* doubled plateau lasts as long as the programmed phase.
XDP1 DOUBLED_B REQ_D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XDP2 DOUBLED_B OUT_OK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XDN1 DOUBLED_B OUT_OK DOUBLED_N1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair
XDN2 DOUBLED_N1 REQ_D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair
XDI1 DOUBLED DOUBLED_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XDI2 DOUBLED DOUBLED_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XDD DOUBLED DOUBLED_LATE VDD VSS nov_delay length=190
XHP1 HOLD_P DOUBLED VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XHP2 HOLD_B DOUBLED_LATE HOLD_P VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XHN1 HOLD_B DOUBLED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XHN2 HOLD_B DOUBLED_LATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XHI1 REQ_D_HOLD HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives five gates
XHI2 REQ_D_HOLD HOLD_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives five gates

* delay the start of supply
* MPa turns on as late as the lift comes after I2, so the supply phase keeps
* its programmed width; its end stays early.
XSD REQ_S SUPPLY_LATE VDD VSS nov_delay length=20
XLP1 SUPPLY_B REQ_S VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XLP2 SUPPLY_B SUPPLY_LATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XLN1 SUPPLY_B REQ_S SUPPLY_N1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair
XLN2 SUPPLY_N1 SUPPLY_LATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair
XLI1 REQ_S_LATE SUPPLY_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XLI2 REQ_S_LATE SUPPLY_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter

* sense the driven gates
XPSA1 GPAB_STAGE1 GPAB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, disables early
XNSA1 GPAB_STAGE1 GPAB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum into XCNSA1, enables late
XCNSA1 VSS GPAB_STAGE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load sets the delay and holds the node against Miller charge
XPSA2 GPAB_HIGH_SLOW GPAB_STAGE1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum into XCPSA2, enables late
XCPSA2 VSS GPAB_HIGH_SLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load sets the delay and holds the node against Miller charge
XNSA2 GPAB_HIGH_SLOW GPAB_STAGE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, disables early
XPSH1 SETON_STAGE1 SETON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, disables early
XNSH1 SETON_STAGE1 SETON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum into XCNSH1, enables late
XCNSH1 VSS SETON_STAGE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load sets the delay and holds the node against Miller charge
XPSH2 SETON_HIGH_SLOW SETON_STAGE1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum into XCPSH2, enables late
XCPSH2 VSS SETON_HIGH_SLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load sets the delay and holds the node against Miller charge
XNSH2 SETON_HIGH_SLOW SETON_STAGE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, disables early
XPSL1 SETON_LOW_SLOW SETON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise, enables late
XCPSL1 VSS SETON_LOW_SLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load, with the shorter channel keeps the delay and damps the kick
XNSL1 SETON_LOW_SLOW SETON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, disables early
XPS31 G3_LOW_SLOW G3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise, enables late
XCPS31 VSS G3_LOW_SLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load, with the shorter channel keeps the delay and damps the kick
XNS31 G3_LOW_SLOW G3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, disables early
XPS21 G2B_LOW_SLOW G2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, disables early
XNS21 G2B_LOW_SLOW G2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, enables late
XCNS21 VSS G2B_LOW_SLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load, with the shorter channel keeps the delay and damps the kick
XPS11 G1_LOW_SLOW G1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise, enables late
XCPS11 VSS G1_LOW_SLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load, with the shorter channel keeps the delay and damps the kick
XNS11 G1_LOW_SLOW G1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, disables early
XPSG1 G1_STAGE1 G1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, disables early
XNSG1 G1_STAGE1 G1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, SETON still rises only once M1 has CB at VSS
XCNSG1 VSS G1_STAGE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load damps the kick
XPSG2 G1_STAGE2 G1_STAGE1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, as XNSG1
XCPSG2 VSS G1_STAGE2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load damps the kick
XNSG2 G1_STAGE2 G1_STAGE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, disables early
XPSG3 G1_NOT_HIGH_SLOW G1_STAGE2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, disables early
XNSG3 G1_NOT_HIGH_SLOW G1_STAGE2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, as XNSG1
XCNSG3 VSS G1_NOT_HIGH_SLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load damps the kick
XPSF1 SETOFF_LOW_SLOW SETOFF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum into XCPSF1, enables late
XCPSF1 VSS SETOFF_LOW_SLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load sets the delay and holds the node against Miller charge
XNSF1 SETOFF_LOW_SLOW SETOFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, disables early

* buffer the sensed gates
XBGPAB_HIGH GPAB_HIGH_SLOW GPAB_HIGH VDD VSS nov_buffer
XBSETON_HIGH SETON_HIGH_SLOW SETON_HIGH VDD VSS nov_buffer
XBSETON_LOW SETON_LOW_SLOW SETON_LOW VDD VSS nov_buffer
XBG3_LOW G3_LOW_SLOW G3_LOW VDD VSS nov_buffer
XBG2B_LOW G2B_LOW_SLOW G2B_LOW VDD VSS nov_buffer
XBG1_LOW G1_LOW_SLOW G1_LOW VDD VSS nov_buffer
XBG1_NOT_HIGH G1_NOT_HIGH_SLOW G1_NOT_HIGH VDD VSS nov_buffer
XBSETOFF_LOW SETOFF_LOW_SLOW SETOFF_LOW VDD VSS nov_buffer
XBREADY_LATE READY_LATE_SLOW READY_LATE VDD VSS nov_buffer
XBRESET_DONE RESET_DONE_SLOW RESET_DONE VDD VSS nov_buffer

* drive MPa
* MPa waits for the latch's release, so SETOFF never meets a rising CT.
XRP1 READY_S_B REQ_S_LATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds READY_S_B against SETOFF_LOW's rise
XRP2 READY_S_B SETOFF_LOW VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds READY_S_B against SETOFF_LOW's rise
XRN1 READY_S_B SETOFF_LOW READY_S_N1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair
XRN2 READY_S_N1 REQ_S_LATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair
XRI1 SUPPLY_READY READY_S_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XRI2 SUPPLY_READY READY_S_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XPA1 GPAB_PRE SUPPLY_READY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XPA2 GPAB_PRE SETON_HIGH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XPA3 GPAB_PRE G3_LOW VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
* SETON_HIGH is on top of the stack because it is high whenever another
* input falls. The node that then floats lies between two devices that are
* off, so the bottom device's channel charge reaches no gate held at VDD.
XGPAB_N1 GPAB_PRE SETON_HIGH GPAB_N1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series triple
XGPAB_N2 GPAB_N1 SUPPLY_READY GPAB_N2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series triple
XNA3 GPAB_N2 G3_LOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series triple
XCGPAB_N1 VSS GPAB_N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load holds the stack node while its neighbours are off
XCGPAB_N2 VSS GPAB_N2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load holds the stack node while its neighbours are off
XCGPAB_PRE VSS GPAB_PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load holds GPAB_PRE against its inputs' edges
XPAB1 GPAB_B GPAB_PRE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ taper
XNAB1 GPAB_B GPAB_PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ taper
XPAB2 GPAB GPAB_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ MPa off first, holds GPAB against MPa's Miller charge at the lift
XNAB2 GPAB GPAB_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ MPa turns on over a few ns, so MID's step does not kick GPB above CT

* drive M3
XPG1 G3_PRE REQ_G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum: lifts XCG3_PRE and the G3 driver soon after the ground request ends
XPG2 G3_PRE GPAB_HIGH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XPG3 G3_PRE SETON_HIGH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
* GPAB_HIGH is on top of the stack for the same reason as SETON_HIGH above.
XG3_N1 G3_PRE GPAB_HIGH G3_N1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series triple
XG3_N2 G3_N1 REQ_G G3_N2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series triple
XNG3 G3_N2 SETON_HIGH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series triple
XCG3_N1 VSS G3_N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load holds the stack node while its neighbours are off
XCG3_N2 VSS G3_N2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load holds the stack node while its neighbours are off
XCG3_PRE VSS G3_PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load holds G3_PRE against its inputs' edges
XPGB1 G3 G3_PRE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.08 pF rises in 1 ns at ss_hot
XNGB1 G3 G3_PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the first cut: G3 (0.08 pF) falls soon after G3_PRE rises, so SETOFF and the supply phase start on time

* pulse the latch off
XPX1 READY_B REQ_D_HOLD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XPX2 READY_B SETON_LOW VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XPX3 READY_B GPAB_HIGH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XREADY_N1 READY_B REQ_D_HOLD READY_N1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series triple
XREADY_N2 READY_N1 SETON_LOW READY_N2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series triple
XNX3 READY_N2 GPAB_HIGH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series triple
XCREADY_N1 VSS READY_N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load holds the stack node while its neighbours are off
XCREADY_N2 VSS READY_N2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load holds the stack node while its neighbours are off
XPXL1 READY_LATE_SLOW READY_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets the pulse width with CXL
XCXL VSS READY_LATE_SLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gate load, swamps XPXL1's kick from READY_B
XNXL1 READY_LATE_SLOW READY_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, disables early
XPXL2 READY_STAGE1 READY_LATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, disables early
XNXL2 READY_STAGE1 READY_LATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum into XCNXL2, enables late
XCNXL2 VSS READY_STAGE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load sets the delay and holds the node against Miller charge
XPXL3 RESET_DONE_SLOW READY_STAGE1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum into XCPXL3, enables late
XCPXL3 VSS RESET_DONE_SLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load sets the delay and holds the node against Miller charge
XNXL3 RESET_DONE_SLOW READY_STAGE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, disables early
XSETOFF_P1 SETOFF_P1 READY_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XPF2 SETOFF_PRE READY_LATE SETOFF_P1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XCSETOFF_P1 VSS SETOFF_P1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load holds the series node while both devices are off
XNF1 SETOFF_PRE READY_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XNF2 SETOFF_PRE READY_LATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
* The latch floats while Cf is empty, so both of its nodes are held at VSS
* from the ground phase and whenever OUT reads low without a supply request.
XPFB1 SETOFF_B SETOFF_PRE SETOFF_P2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series triple, at the output so the slower inputs kick only held nodes
XPFB5 SETOFF_P2 G3 SETOFF_P1B VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series triple
XPFB3 SETOFF_P1B OUT_LOW VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series triple, parallel with XPFB4
XPFB4 SETOFF_P1B SUPPLY_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series triple, parallel with XPFB3
XNFB1 SETOFF_B SETOFF_PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XNFB3 SETOFF_B G3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XNFB4 SETOFF_B OUT_LOW SETOFF_N4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ series pair
XNFB5 SETOFF_N4 SUPPLY_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ series pair
XPFB2 SETOFF SETOFF_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.02 pF
XNFB2 SETOFF SETOFF_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.02 pF

* drive M1
XG1_P1 G1_P1 REQ_D_HOLD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel triple under G2B_LOW
XP12 G1_P1 RESET_DONE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel triple
XP13 G1_P1 SETOFF_LOW VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel triple
XP14 G1_PRE G2B_LOW G1_P1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series with the triple
XG1_N1 G1_PRE REQ_D_HOLD G1_N1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series triple
XG1_N2 G1_N1 RESET_DONE G1_N2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series triple
XN13 G1_N2 SETOFF_LOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series triple
XN14 G1_PRE G2B_LOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds M1 off while M2 is on
XP1B1 G1_B G1_PRE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ taper
XN1B1 G1_B G1_PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ taper
XP1B2 G1 G1_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.33 pF in 1.5 ns at ss_hot, inside the fall budget
XN1B2 G1 G1_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.33 pF in 1.5 ns at ss_hot

* drive M2
XP21 G2B_PRE REQ_D_HOLD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XP22 G2B_PRE G1_LOW VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XG2B_N1 G2B_PRE REQ_D_HOLD G2B_N1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair
XN22 G2B_N1 G1_LOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair
XP2B1 G2B_B G2B_PRE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ taper
XN2B1 G2B_B G2B_PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ taper
XP2B2 G2B G2B_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.06 pF
XN2B2 G2B G2B_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.06 pF falls in 1 ns at ss_hot

* hold the latch set
XSETON_P1 SETON_P1 REQ_D_HOLD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XPS2 SETON_PRE G1_NOT_HIGH SETON_P1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XNS1 SETON_PRE REQ_D_HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XNS2 SETON_PRE G1_NOT_HIGH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XPSB1 SETON_B SETON_PRE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XNSB1 SETON_B SETON_PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XPSB2 SETON SETON_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds SETON against the core's edges
XNSB2 SETON SETON_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds SETON low while CB falls under XMGK

* tie the cascode gate
XPT G4 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm holds G4 against M4's Miller charge
XCG4 VSS G4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.1 pF holds G4 against the lift's kick through M4
.ends
