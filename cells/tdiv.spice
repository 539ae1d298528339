* Test divider and reference replica

.subckt tdiv OUT TAP VREF REFS DIV_RST VDD_LV VSS

* divider
XCT1 mid OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.21 pF, bottom plate on the stiff OUT
XCT2 mid TAP sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ same unit, so mid sits halfway and each sees 4.4 V at 9.5 V
XCB1 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cb is six units of Ct's size, so k tracks the cap corner
XCB2 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cb unit
XCB3 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cb unit
XCB4 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cb unit
XCB5 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cb unit
XCB6 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cb unit

* divider reset
XMT TAP DIV_RST VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection; low threshold to match XMS
XMM mid DIV_RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ thick oxide, mid reaches 5.1 V

* replica
XRT1 rmid VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ copy of XCT1 with its top at ground
XRT2 rmid REFS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ copy of XCT2
XRB1 REFS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ copy of Cb
XRB2 REFS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ copy of Cb
XRB3 REFS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ copy of Cb
XRB4 REFS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ copy of Cb
XRB5 REFS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ copy of Cb
XRB6 REFS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ copy of Cb

* replica sampling
* A standard-threshold switch passing 0.66 V from a 1.62 V gate is nearly off
* at ss_cold and left REFS 4 to 5 mV short of VREF, so both switches are
* low-threshold.
XMS REFS DIV_RST VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of XMT, about 5 ns into 1.3 pF at 0.66 V, 1.62 V, ss_cold
XMR rmid DIV_RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of XMM

.ends tdiv
