* Test channel comparator

.subckt cmp INP INN CLK EN AZ OUT VDD_LV VSS

* clock buffer
XMCP clkb CLK VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives tail and four resets in 0.1 ns
XMCN clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS, balanced edges

* tail
XMT tail clkb VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ charges the pair's wells fast enough to decide at 0.65 V in

* input pair
XM1 x1 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold and own well for inputs near ground; small, as its gate loads the divider
XM2 x2 INN tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM1

* latch
* With the inputs near ground the tail starts only about 0.8 V up, so the latch
* PMOS are low-threshold. Their wells are tied to their sources, so the tail's
* rise does not couple into the outputs.
XM3 o1 o2 x1 x1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns on from x near 0.4 V, 4 um2 for matching
XM4 o2 o1 x2 x2 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM3
XM5 o1 o2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regenerates and holds the losing side low, 4 um2 for matching
XM6 o2 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM5

* integrating load
* A capacitor on each pair drain makes the pair integrate for longer before the
* latch takes over, so the latch's own mismatch counts less. PMOS to VDD_LV are
* fully inverted over the drain's whole swing.
XCX1 VDD_LV x1 VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 0.08 pF, offset about 4 mV sigma at 0.3 V in
XCX2 VDD_LV x2 VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XCX1

* reset to ground
XR1 x1 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clears the pair's drain in 1 ns
XR2 x2 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XR1
XR3 o1 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ both outputs low, so the SR latch holds
XR4 o2 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XR3

* read the outputs
* Both outputs rise together to about 0.75 V before the latch splits them, so
* the readers switch near 1.1 V, above that common rise.
XA1P a1 o1 VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up sets a high threshold
XA1N a1 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-down
XA2P a2 o2 VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XA1P
XA2N a2 o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XA1N

* SR latch, set by o2
XS1 q a2 VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND pull-up
XS2 q qb VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND pull-up
XS3 q a2 s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair of the NAND
XS4 s1 qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair of the NAND
XS5 qb a1 VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND pull-up
XS6 qb q VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND pull-up
XS7 qb a1 s2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair of the NAND
XS8 s2 q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair of the NAND

* output buffer
XBP OUT qb VDD_LV VDD_LV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 fF of wire and sequencer input
XBN OUT qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS

.ends cmp
